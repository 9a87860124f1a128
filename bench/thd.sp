cusp-gain thd: 1 MHz tone at the lesser of 400 mVppd output or 400 mVppd input
* The gain at 1 MHz is measured first (AC); the differential input amplitude
* is then min(0.4, 0.4/gain) Vppd, split as a balanced pair of sine sources
* about the 0.9 V input CM, each through 50 Ohm. 20 us settle, then 8 cycles.
.include nominal.inc
* this bench runs at the gsel its row gives: {gsel}
.param gsel_here={gsel}
.include top.inc
.csparam vin_cm={vin_cm}
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
.include opguess.inc
Vdd vdd 0 {vdd}
Vip inps 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 1meg)
Vin inns 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} 0 1meg 0 0 180)
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}
.control
set num_threads=1
ac lin 1 1meg 1meg
let gk = mag(v(outp)-v(outn))
let g1 = gk
let vin_ppd = 0.4
if 0.4/g1 < 0.4
  let vin_ppd = 0.4/g1
end
let amp = vin_ppd/4
* the input CM as a number for alter (the .param through .csparam)
echo "gain_1mhz = $&g1"
alter @vip[sin] = [ $&vin_cm $&amp 1meg 0 0 0 ]
alter @vin[sin] = [ $&vin_cm $&amp 1meg 0 0 180 ]
tran 5n 28u 0 5n
let vout = v(outp)-v(outn)
let vin = v(inp)-v(inn)
write thd.raw vout vin
.endc
.include opcheck.inc
.end
