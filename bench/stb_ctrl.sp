stb_ctrl: loop gain and phase margin of each loop of cg_ctrl (Tian), at gsel
* Loops, each broken at the series gate resistor (XRG1..4, rppd ~0.9 kOhm) in front of
* the amplifier input it feeds back to:
*   replica : A4 -> vg -> replica -> B -> XRG4 -> A4 (vg loaded by the 28 other unit cells)
*   buffer  : A3 -> XMP -> A -> XRG3 -> A3
*   vi_c    : A2 -> XMC -> nc -> XRG2 -> A2
*   vi_ref  : A1 -> XMR -> nr -> XRG1 -> A1
* Tian's method, two AC runs per loop: a series voltage injection (Norton form: a current
* 1/Rg across the gate resistor, Rg measured on a twin strip at the same level) and a shunt
* current injection at the driven end. T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)).
* The loop gains go to stb.raw, one plot a loop in the order replica, buffer, vi_c, vi_ref,
* and meas/stb.py judges each at every falling crossing of |T| = 1.
* Bias: a plain 5 uA source into ib (block bench only).
.include nominal.inc
* gsel (0 or 1, set by signoff) picks vc through nominal.inc: vc = 0.837 - 0.674 gsel
.param ctrl_gsel={gsel}
Vdd vdd 0 {vdd}
Iib vdd ib 5u
Xc vdd 0 vc vref vg vt ib cg_ctrl
* 28 load units: 10 of R1 (cg_att) and 18 of RF (cg_out); wells on vt, channel ends at vtl,
* a bench follower of vt standing for the virtual grounds that other loops hold at vt
* (their gate leakage then flows there, as in the whole circuit, not into the vt net)
Evtl vtl 0 vt 0 1
XL1 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL2 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL3 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL4 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL5 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL6 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL7 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL8 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL9 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL10 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL11 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL12 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL13 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL14 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL15 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL16 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL17 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL18 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL19 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL20 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL21 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL22 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL23 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL24 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL25 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL26 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL27 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XL28 vtl vg vtl vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
* probes: Norton voltage injection across each gate resistor, shunt current injection
Iv_replica xc.bg xc.b dc 0 ac 0
Ii_replica 0 xc.b dc 0 ac 0
Iv_buffer xc.ag xc.a dc 0 ac 0
Ii_buffer 0 xc.a dc 0 ac 0
Iv_vic xc.ncg xc.nc dc 0 ac 0
Ii_vic 0 xc.nc dc 0 ac 0
Iv_viref xc.nrg xc.nr dc 0 ac 0
Ii_viref 0 xc.nr dc 0 ac 0
* twin strips measuring Rg at each break's DC level (1 mV across)
Em_replica e_replica 0 xc.b 0 1
Vm_replica e_replica ra_replica dc 0.5m
Vm2_replica rb_replica e_replica dc 0.5m
XRm_replica rb_replica ra_replica 0 rppd w=2u l=6u
Em_buffer e_buffer 0 xc.a 0 1
Vm_buffer e_buffer ra_buffer dc 0.5m
Vm2_buffer rb_buffer e_buffer dc 0.5m
XRm_buffer rb_buffer ra_buffer 0 rppd w=2u l=6u
Em_vic e_vic 0 xc.nc 0 1
Vm_vic e_vic ra_vic dc 0.5m
Vm2_vic rb_vic e_vic dc 0.5m
XRm_vic rb_vic ra_vic 0 rppd w=2u l=6u
Em_viref e_viref 0 xc.nr 0 1
Vm_viref e_viref ra_viref dc 0.5m
Vm2_viref rb_viref e_viref dc 0.5m
XRm_viref rb_viref ra_viref 0 rppd w=2u l=6u
.control
set opcheck_nodes = ( vg vt )
set num_threads=1
set appendwrite
op
let rg_replica = -0.001/i(vm_replica)
set rgs_replica = "$&rg_replica"
echo rg_replica_ohm = $rgs_replica
let rg_buffer = -0.001/i(vm_buffer)
set rgs_buffer = "$&rg_buffer"
echo rg_buffer_ohm = $rgs_buffer
let rg_vic = -0.001/i(vm_vic)
set rgs_vic = "$&rg_vic"
echo rg_vic_ohm = $rgs_vic
let rg_viref = -0.001/i(vm_viref)
set rgs_viref = "$&rg_viref"
echo rg_viref_ohm = $rgs_viref
* ---- loop replica
alter @iv_replica[acmag] = {1/$rgs_replica}
alter @ii_replica[acmag] = 0
ac dec 40 0.01 1e9
alter @iv_replica[acmag] = 0
alter @ii_replica[acmag] = 1
ac dec 40 0.01 1e9
alter @ii_replica[acmag] = 0
let v1 = ac1.v(xc.b)
let i1 = (ac1.v(xc.b) - 1 - ac1.v(xc.bg))/$rgs_replica
let v2 = v(xc.b)
let i2 = (v(xc.b) - v(xc.bg))/$rgs_replica
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let t_replica = tl
write stb.raw t_replica
* ---- loop buffer
alter @iv_buffer[acmag] = {1/$rgs_buffer}
alter @ii_buffer[acmag] = 0
ac dec 40 0.01 1e9
alter @iv_buffer[acmag] = 0
alter @ii_buffer[acmag] = 1
ac dec 40 0.01 1e9
alter @ii_buffer[acmag] = 0
let v1 = ac3.v(xc.a)
let i1 = (ac3.v(xc.a) - 1 - ac3.v(xc.ag))/$rgs_buffer
let v2 = v(xc.a)
let i2 = (v(xc.a) - v(xc.ag))/$rgs_buffer
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let t_buffer = tl
write stb.raw t_buffer
* ---- loop vic
alter @iv_vic[acmag] = {1/$rgs_vic}
alter @ii_vic[acmag] = 0
ac dec 40 0.01 1e9
alter @iv_vic[acmag] = 0
alter @ii_vic[acmag] = 1
ac dec 40 0.01 1e9
alter @ii_vic[acmag] = 0
let v1 = ac5.v(xc.nc)
let i1 = (ac5.v(xc.nc) - 1 - ac5.v(xc.ncg))/$rgs_vic
let v2 = v(xc.nc)
let i2 = (v(xc.nc) - v(xc.ncg))/$rgs_vic
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let t_vic = tl
write stb.raw t_vic
* ---- loop viref
alter @iv_viref[acmag] = {1/$rgs_viref}
alter @ii_viref[acmag] = 0
ac dec 40 0.01 1e9
alter @iv_viref[acmag] = 0
alter @ii_viref[acmag] = 1
ac dec 40 0.01 1e9
alter @ii_viref[acmag] = 0
let v1 = ac7.v(xc.nr)
let i1 = (ac7.v(xc.nr) - 1 - ac7.v(xc.nrg))/$rgs_viref
let v2 = v(xc.nr)
let i2 = (v(xc.nr) - v(xc.nrg))/$rgs_viref
let tl = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let t_viref = tl
write stb.raw t_viref
.endc
.include opcheck.inc
.end
