cusp-gain offset: input-referred offset at maximum gain (gsel 1). The supply
* ramps from 0 in 10 us; the output difference is averaged over 90..100 us and
* divided by the gain at 100 kHz (AC run at the same sample, on the operating
* point of the full supply).
.include nominal.inc
.param gsel=1
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vsig inps inns dc 0 ac 1
.control
set num_threads=1
tran 50n 100u
let vod = v(outp)-v(outn)
meas tran vo_avg avg vod from=90u to=100u
set voval = "$&vo_avg"
ac lin 1 100k 100k
let gk = mag(v(outp)-v(outn))
let a = gk
let vos_mv = 1000*$voval/a
echo "gain_lin = $&a"
echo "vos_mv = $&vos_mv"
.endc
.end
