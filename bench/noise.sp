cusp-gain noise: input-referred noise density at 1 MHz, maximum gain (gsel 1)
* .noise from the floating differential source between the two 50 Ohm legs.
* Besides vn_nv it prints the output noise contributions by device group (D5).
.include nominal.inc
.param gsel=1
.include top.inc
.include dut.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
noise v(outp,outn) vsig lin 1 1meg 1meg
setplot noise1
let vn_nv = 1e9*inoise_spectrum
echo "vn_nv = $&vn_nv"
.endc
.end
