cusp-gain noise: input-referred noise density at 1 MHz, maximum gain (gsel 1)
* .noise from the floating differential source between the two 50 Ohm legs,
* with a summary at the one point, so that every device's output noise is kept;
* meas/noise.py prints vn_nv and the contributions by device group (D5).
.include nominal.inc
.param gsel=1
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
noise v(outp,outn) vsig dec 1 1meg 1meg 1
setplot noise1
write noise.raw all
.endc
.include opcheck.inc
.end
