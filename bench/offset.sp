cusp-gain offset: input-referred offset at maximum gain (gsel 1)
* The supply ramps from 0 in 10 us; the output difference averaged over
* 90..100 us is the output offset. At 100 us the input difference steps by
* +1 mV (through the 50 Ohm legs); the change of the averaged output over
* 140..150 us gives the gain of the same sample in the same transient (an AC
* run would solve its own operating point afresh, which failed in one seed:
* docs/notes/op-guess.md). vos_mv = output offset / gain.
.include nominal.inc
.param gsel=1
.include top.inc
.include dut.inc
Vdds vdds 0 pwl(0 0 10u {vdd})
Rdds vdds vdd 0.1
Vsig inps inns dc 0 pwl(0 0 100u 0 100.1u 1m)
.control
set num_threads=1
tran 50n 150u
let vod = v(outp)-v(outn)
meas tran vo_avg avg vod from=90u to=100u
meas tran vo_step avg vod from=140u to=150u
let gain_lin = abs(vo_step - vo_avg)/1m
* the output is inverted against the input difference; the sign of vos does not matter for its sigma
let vos_mv = 1000*vo_avg/gain_lin
echo "gain_lin = $&gain_lin"
echo "vos_mv = $&vos_mv"
.endc
.end
