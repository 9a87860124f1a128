cg_bias start-up: supply ramp from 0 V against the same circuit started on purpose
* Row `startup` (0.95 <= start_ratio <= 1.05 at every corner).
* Run 1 (ramp): the supply rises from 0 V to {vdd} in 10 us (PWL edge, 0.1 Ohm source
*   resistance), transient to 60 us; the current of output ib1 into its diode load is read
*   at 60 us.
* Run 2 (forced): the same deck with the supply already at {vdd} at t = 0 and the
*   operating point steered onto the running state by .nodeset on the core nodes (the
*   nodesets act only on the operating point; in run 1 that point is at 0 V supply where the
*   all-off state is the only solution), then the same 60 us transient.
* Prints start_ratio = I_ramp / I_forced, ib_ua (run 1, uA), ib_forced_ua and idd_ua
* (cg_bias's own supply current at 60 us of run 1, the 8 delivered currents taken off).
* Loads: eight diode-connected sg13_lv_nmos W=2u L=1u, one per output (the pin sits where
* a block's own bias diode would hold it).
* Discrimination: the planted fault startup_kick (tests/faults/startup_kick.patch) takes the
* kick device XMSK out; run 1 then stays off at ss_cold (start_ratio 0.00076, schematic) and
* starts at the other four locked corners. With XMSK, 1.000 at all five.
* Slow ramp (run by hand, reported only): trise=1m, both transients to 1.06 ms, read there.
.param fstart=0 trise=10u
Vsup vsup 0 PWL(0 {fstart*vdd} {trise} {vdd})
Rsup vsup vdd 0.1
XB vdd 0 o1 o2 o3 o4 o5 o6 o7 o8 cg_bias
Vm1 o1 l1 0
Vm2 o2 l2 0
Vm3 o3 l3 0
Vm4 o4 l4 0
Vm5 o5 l5 0
Vm6 o6 l6 0
Vm7 o7 l7 0
Vm8 o8 l8 0
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 l2 l2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 l4 l4 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL5 l5 l5 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL6 l6 l6 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL7 l7 l7 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL8 l8 l8 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.nodeset v(xb.vgn)=0.3 v(xb.vpb)={vdd-0.45} v(xb.s)=0
.save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vsup) v(vdd)
.control
set num_threads=1
* run 1: ramp from 0 V
tran 50n 60u
meas tran i_ramp find i(vm1) at=60u
meas tran isup_ramp find i(vsup) at=60u
let iout = i(vm1)+i(vm2)+i(vm3)+i(vm4)+i(vm5)+i(vm6)+i(vm7)+i(vm8)
meas tran iout_ramp find iout at=60u
* keep run 1's figures across the reset (vectors stay in run 1's plot)
let idd_r = -isup_ramp - iout_ramp
set s_iramp = "$&i_ramp"
set s_idd = "$&idd_r"
* run 2: supply at vdd from t = 0, core steered on
alterparam fstart=1
reset
tran 50n 60u
meas tran i_forced find i(vm1) at=60u
let start_ratio = $s_iramp / i_forced
let ib_ua = $s_iramp * 1e6
let ib_forced_ua = i_forced * 1e6
let idd_ua = $s_idd * 1e6
echo "start_ratio = $&start_ratio"
echo "ib_ua = $&ib_ua"
echo "ib_forced_ua = $&ib_forced_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
