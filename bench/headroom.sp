headroom: kit figures of sg13_lv devices at the plan's levels (architecture D6)
* Schematic operating points of the kit's own models (the corner, supply and temperature
* come from signoff: tt, ss_cold, ss_hot, ff_hot). Each fixture is one device at a level of
* the plan, fed by ideal bench sources (a fixture, not a circuit of the IP).
* Prints `name = number`; volts unless named _ua/_us/_kohm. dvt = vdd - vt (0.20 V in the plan;
* run with --at dvt=0.25 for the changed level).
*  A  cg_vi input pair device, 40u/0.5u ng=4, 100 uA, gate at the input CM 0.90 V,
*     bulk vss (body effect: source above bulk), drain at vt
*  B  cg_vi tail, 40u/1u ng=4 at 100 uA (diode, for its Vdsat)
*  C  PMOS source unit from vdd (cg_vi tops, 10u/1u at 5 uA, 20 of them make 100 uA)
*  D  PMOS triode cell unit 18u/3u ng=2 (W/L = 6) at Vds = 0, channel at vt:
*     well at vt (the plan) and, for comparison, well at vdd (body effect Vsb = 0.2 V);
*     gate at vg = 0.10 V (the lowest gate level): Vth, Vov max, gds; then gds per square
*     against Vsg from 0.30 to 1.10 V
*  E  cg_ota2 input device 4u/2u at 10 uA with the gate at the driver summing nodes
*     vsum = vt - (vt - 0.60)/8 (Rin:Rfb = 1:7 between vt and vcm) and at vt;
*     its tail 2u/2u x4 at 20 uA
*  F  driver output: NMOS sink 4u/2u at 20 uA; PMOS source 10u/2u at 5 uA (density)
.param dvt=0.2
.param vtl={vdd-dvt}
.param vsum={vdd-dvt-(vdd-dvt-0.6)/8}
Vdd vdd 0 {vdd}
Vvt vt 0 {vtl}
* ---- A: input pair at 0.90 V -----------------------------------------------
Vgin gin 0 0.9
XMA vt gin sa 0 sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
IA sa 0 100u
* ---- B: tail 40u/1u diode at 100 uA ------------------------------------------
IB vdd tb 100u
XMB tb tb 0 0 sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
* copy with its drain on a swept source (95 % point as for C)
XMB3 db3 tb 0 0 sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
Vdb3 db3 0 0.3
* ---- C: PMOS source unit at 5 uA, drain held at vt by a follower-free mirror copy -
IC pc 0 5u
XMC pc pc vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC2 vt pc vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* copy with its drain on a swept source: Vsd at which it keeps 95 % of its current at Vsd = 0.4 V
XMC3 dc3 pc vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vdc3 dc3 0 {vdd-0.2}
* ---- D: triode cell at Vds = 0 on vt, gate at vg ------------------------------
Vvg vg 0 0.10
XMD vt vg vt vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XMDw vt vg vt vdd sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
* ---- E: OTA input device at the driver summing node and at vt -------------------
Vgs1 gsum 0 {vsum}
XME vdd gsum se 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IE se 0 10u
XME2 vdd vt se2 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IE2 se2 0 10u
IT vdd tt 20u
XMT1 tt tt 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 tt tt 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 tt tt 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 tt tt 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ---- F: driver output devices ------------------------------------------------
IF vdd fn 20u
XMF fn fn 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IG fp 0 5u
XMG fp fp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.control
set num_threads=1
op
let vdd_v = v(vdd)
let vt_v = v(vt)
echo "vdd_v = $&vdd_v"
echo "vt_v = $&vt_v"
set s_vt = "$&vt_v"
* A
let vgs_in = 0.9 - v(sa)
let vs_in = v(sa)
let vth_in = @n.xma.nsg13_lv_nmos[vth]
let vdsat_in = @n.xma.nsg13_lv_nmos[vdss]
let gm_in_us = @n.xma.nsg13_lv_nmos[gm]*1e6
let ids_in_ua = @n.xma.nsg13_lv_nmos[ids]*1e6
echo "vgs_in = $&vgs_in"
echo "vs_in = $&vs_in"
echo "vth_in = $&vth_in"
echo "vdsat_in = $&vdsat_in"
echo "gm_in_us = $&gm_in_us"
echo "ids_in_ua = $&ids_in_ua"
* B
let vgs_tail = v(tb)
let vth_tail = @n.xmb.nsg13_lv_nmos[vth]
let vdsat_tail = @n.xmb.nsg13_lv_nmos[vdss]
echo "vgs_tail = $&vgs_tail"
echo "vth_tail = $&vth_tail"
echo "vdsat_tail = $&vdsat_tail"
* input CM margin: tail Vds at the 0.10 V input trough less the tail's Vdsat
let margin_in_tail = v(sa) - 0.10 - vdsat_tail
* pair saturation: drain at vt less 36 mV (ip swing, gsel 0), source at the input peak
let margin_in_pair = v(vt) - 0.036 - (v(sa) + 0.10) - vdsat_in
echo "margin_in_tail = $&margin_in_tail"
echo "margin_in_pair = $&margin_in_pair"
* C
let vsg_src = v(vdd) - v(pc)
let vth_src = @n.xmc2.nsg13_lv_pmos[vth]
let vdsat_src = @n.xmc2.nsg13_lv_pmos[vdss]
echo "vsg_src = $&vsg_src"
echo "vth_src = $&vth_src"
echo "vdsat_src = $&vdsat_src"
* cell level: vdd - vt = 0.20 V less swing 0.036, degeneration 0.05 (plan) and Vdsat
let margin_vt_src = v(vdd) - v(vt) - 0.036 - 0.05 - vdsat_src
echo "margin_vt_src = $&margin_vt_src"
set s_vtgap = "$&margin_vt_src"
set s_vdsrc = "$&vdsat_src"
* D
let vth_cell = @n.xmd.nsg13_lv_pmos[vth]
let vov_max = v(vt) - 0.10 - vth_cell
let gds_cell_us = @n.xmd.nsg13_lv_pmos[gds]*1e6
let gsq_max_us = gds_cell_us / 6
let r_cell_kohm = 1e3 / gds_cell_us
let wl_1k5 = 1e6 / (1500 * gsq_max_us)
let wl_1k35 = 1e6 / (1350 * gsq_max_us)
let vth_cell_wvdd = @n.xmdw.nsg13_lv_pmos[vth]
let vov_max_wvdd = v(vt) - 0.10 - vth_cell_wvdd
let gsq_max_wvdd_us = @n.xmdw.nsg13_lv_pmos[gds]*1e6 / 6
echo "vth_cell = $&vth_cell"
echo "vov_max = $&vov_max"
echo "gds_cell_us = $&gds_cell_us"
echo "r_cell_kohm = $&r_cell_kohm"
echo "gsq_max_us = $&gsq_max_us"
echo "wl_1k5 = $&wl_1k5"
echo "wl_1k35 = $&wl_1k35"
echo "vth_cell_wvdd = $&vth_cell_wvdd"
echo "vov_max_wvdd = $&vov_max_wvdd"
echo "gsq_max_wvdd_us = $&gsq_max_wvdd_us"
* E
let vgs_sum = v(gsum) - v(se)
let vth_sum = @n.xme.nsg13_lv_nmos[vth]
let vdsat_sum = @n.xme.nsg13_lv_nmos[vdss]
let vs_sum = v(se)
let vdsat_otatail = @n.xmt1.nsg13_lv_nmos[vdss]
let vsum_v = v(gsum)
echo "vsum_v = $&vsum_v"
echo "vgs_sum = $&vgs_sum"
echo "vth_sum = $&vth_sum"
echo "vdsat_sum = $&vdsat_sum"
echo "vdsat_otatail = $&vdsat_otatail"
let margin_sum_tail = vs_sum - vdsat_otatail
echo "margin_sum_tail = $&margin_sum_tail"
let vgs_vt = v(vt) - v(se2)
let vth_vt = @n.xme2.nsg13_lv_nmos[vth]
let margin_vt_tail = v(se2) - vdsat_otatail
echo "vgs_vt = $&vgs_vt"
echo "vth_vt = $&vth_vt"
echo "margin_vt_tail = $&margin_vt_tail"
* plain PMOS diode load on an NMOS pair at vt: the drain sits at vdd - Vsg(load) and must
* stay above vt - Vth(pair): margin = Vth(pair) + 0.20 - Vsg(load 10u/2u at 5 uA)
let vsg_load = v(vdd) - v(fp)
let margin_vt_plainload = vth_vt + v(vdd) - v(vt) - vsg_load
echo "vsg_load = $&vsg_load"
echo "margin_vt_plainload = $&margin_vt_plainload"
* F: output CM 0.60 +- 0.10 and +-0.10 V swing a side: 0.40 V to 0.80 V
let vdsat_outn = @n.xmf.nsg13_lv_nmos[vdss]
let vdsat_outp = @n.xmg.nsg13_lv_pmos[vdss]
let margin_out_n = 0.40 - vdsat_outn
let margin_out_p = v(vdd) - 0.80 - vdsat_outp
echo "vdsat_outn = $&vdsat_outn"
echo "vdsat_outp = $&vdsat_outp"
echo "margin_out_n = $&margin_out_n"
echo "margin_out_p = $&margin_out_p"
* practical saturation (tail B3, source C3): |Vds| at which the current is 95 % of the
* saturation line through its values at |Vds| = 0.3 and 0.4 V (channel-length modulation
* and DIBL taken out, so this is the knee, not the slope)
set s_vdd = "$&vdd_v"
let lo = $s_vdd - 0.4
dc vdc3 $&lo $s_vdd 0.002
let vsd = $s_vdd - v(dc3)
let isrc = -i(vdc3)
let i40 = isrc[0]
let i30 = isrc[50]
let sline = i40 + (vsd - 0.4) * (i40 - i30) / 0.1
let rsrc = isrc / sline
meas dc m_vd95 when rsrc=0.95 cross=1
let vsd95_src = $s_vdd - m_vd95
echo "vsd95_src = $&vsd95_src"
* the same margin with the knee in place of the model's vdss
let margin_vt_src_knee = $s_vtgap + $s_vdsrc - vsd95_src
echo "margin_vt_src_knee = $&margin_vt_src_knee"
dc vdb3 0 0.4 0.002
let itl = -i(vdb3)
let i40t = itl[200]
let i30t = itl[150]
let tline = i40t + (v(db3) - 0.4) * (i40t - i30t) / 0.1
let rtl = itl / tline
meas dc m_vds95 when rtl=0.95 cross=1
let vds95_tail = m_vds95
echo "vds95_tail = $&vds95_tail"
* D sweep: gds per square of the cell at Vds = 0 against Vsg (gate = vt - Vsg), 9 points
foreach vsg 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10
  let gv = $s_vt - $vsg
  alter vvg dc = $&gv
  op
  let g = @n.xmd.nsg13_lv_pmos[gds]*1e6/6
  let mv = $vsg*1000
  echo "gsq_vsg$&mv = $&g"
end
.endc
.end
