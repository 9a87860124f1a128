cusp-gain bw: differential response at maximum gain (gsel 1) into 1 pF per side
.include nominal.inc
.param gsel=1
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
ac dec 40 10k 1g
let vout = v(outp)-v(outn)
write bw.raw vout
.endc
.include opcheck.inc
.end
