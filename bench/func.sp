cusp-gain func: the whole circuit from a 0 V supply (10 us ramp); a 1 MHz tone
* of 20 mVppd differential; vc held at 0.10 V until 60 us (the control loops settle
* from power-up), then ramped to 0.90 V at 460 us (2 mV a cycle, 400 cycles);
* the gain is measured cycle by cycle (meas/func.py, from 62 us).
.include nominal.inc
.include top.inc
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
Vdds vdds 0 pwl(0 0 10u {vdd})
Rdds vdds vdd 0.1
Vip inps 0 dc {vin_cm} sin({vin_cm} 5m 1meg)
Vin inns 0 dc {vin_cm} sin({vin_cm} 5m 1meg 0 0 180)
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}
.control
set num_threads=1
* the control ramp reshapes the nominal vc source (still through its 1 kOhm)
alter @vvc[pwl] = [ 0 0.1 60u 0.1 460u 0.9 470u 0.9 ]
tran 15.625n 461u 0 15.625n
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
let vc = v(vc)
write func.raw vout vin vc
.endc
.end
