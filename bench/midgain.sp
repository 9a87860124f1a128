cusp-gain midgain: differential gain at 100 kHz at the centre of the window (gsel 0.5)
.include nominal.inc
.param gsel=0.5
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
ac lin 1 100k 100k
let gain_db = db(v(outp)-v(outn))
echo "gain_db = $&gain_db"
.endc
.include opcheck.inc
.end
