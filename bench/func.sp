cusp-gain func: the whole circuit from a 0 V supply; a 1 MHz tone of 20 mVppd
* differential; vc held at 0.10 V until 40 us, then ramped to 0.90 V at 240 us
* (4 mV a cycle); the gain is measured cycle by cycle (meas/func.py).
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
alter @vvc[pwl] = [ 0 0.1 40u 0.1 240u 0.9 250u 0.9 ]
tran 10n 245u 0 10n
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
let vc = v(vc)
write func.raw vout vin vc
.endc
.end
