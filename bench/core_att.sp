cusp-gain core_att: current transfer of the core alone at the centre of the window (gsel 0.5)
.include nominal.inc
.param gsel=0.5
.include ../cir/cg_bias.spice
Vdd vdd 0 {vdd}

* bias from cg_bias, its other five outputs into unit diodes
Xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 cg_bias
XD4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core, each loop's pairs joined as cusp_gain joins them
Xdut vdd 0 vc vref ip in iop ion vg vt ib1 ib2 ib3 vgp vgn vgp vgn vgp vgn vgp vgn cg_core

* cg_vi stand-in
* The DC is what cg_vi leaves in ip/in at tt, the gap between its CM loop and the
* attenuator's outer one (0.14 mV across R2); the AC is 1 A differential.
.param idc_in=-0.16u
Iip 0 ip dc {idc_in} ac 0.5
Iin 0 in dc {idc_in} ac 0.5 180

* TIA stand-in: summing nodes held at vt, as its CM and DM loops hold them
Eop iopd 0 vt 0 1
Eon iond 0 vt 0 1
Vop iopd iop dc 0
Von iond ion dc 0

* cg_out's 22 RF units on vg, wells on vt, channels at a follower of vt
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

* top-level wire loads
Cw_vt vt 0 60f
Cw_ip ip 0 10f
Cw_in in 0 10f

.nodeset v(vt)={vdd-0.25} v(ip)={vdd-0.25} v(in)={vdd-0.25} v(vgp)={vdd-0.25} v(vgn)={vdd-0.25}

.control
set num_threads=1
set opcheck_nodes = ( vg vt vgp vgn )

* solve the control levels
op
set op_plot = $curplot

* measure the transfer at 100 kHz, the gain law's frequency
ac lin 1 100k 100k
let ratio = real(i(vop) - i(von))
let att_db = real(db(i(vop) - i(von)))
let att_deg = real(180/pi*cph(i(vop) - i(von)))
echo "att_db = $&att_db"
echo "att_deg = $&att_deg"

* invert (1 - x)/(1 + x), against vc/(2 vref) at the pins
* This x carries the virtual grounds' error as well as the cells' ratio.
let x = (1 - ratio)/(1 + ratio)
let x_set = {$op_plot}.v(vc)/(2*{$op_plot}.v(vref))
let x_err_pct = 100*(x/x_set - 1)
echo "x = $&x"
echo "x_err_pct = $&x_err_pct"
.endc
.include opcheck.inc
.end
