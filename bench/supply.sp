cusp-gain supply: idle supply current from a transient after power-up (gsel 0.5)
* The supply ramps from 0 V in 10 us through 0.1 Ohm; inputs idle at their DC.
.include nominal.inc
.param gsel=0.5
.include top.inc
.include dut.inc
Vdds vdds 0 pwl(0 0 10u {vdd})
Rdds vdds vdd 0.1
Vsig inps inns dc 0
.control
set num_threads=1
tran 50n 60u
let idd = -i(vdds)
meas tran idd_avg avg idd from=50u to=60u
let idd_ma = 1000*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
