ctrl_x: cg_ctrl block bench, x = R2 g_cell against vc/(2 vref) (design review D3, D4)
* cg_ctrl with the 28 other unit cells on vg as load (wells on vt, channels on a bench follower of vt).
* Unit cells are w=18u l=3u ng=2 with ps = pd = 2 W (approximate for two fingers).
* Bias: a plain 5 uA source into ib; this is the block bench only (in the whole
* circuit cg_bias sources ib from a PMOS mirror).
* x is measured as R2 * g_cell: g_cell is the small-signal conductance of a separate
* 5-unit test cell whose ends sit at vt +- 0.5 mV (DC difference of 1 mV), R2 one Ru
* measured the same way at the same corner. The reference is vc/(2 vref) at the pins
* (x_err_pct) and at the sources before their 1 kOhm / 10 kOhm (x_err_src_pct).
* rep_vs_cell_pct_*: the replica's large-signal conductance (I_c over its ~41.7 mV) against
* the test cell's small-signal conductance at the same vg (D4), at vc = 0.15 and 0.88 V.
* x_lo, x_hi: x at vc = 0.10 and 0.90 V (source values, 17 steps of 50 mV); vg_lo, vg_hi:
* lowest and highest vg over the sweep; idd_ua: largest supply current over the sweep,
* the 5 uA of ib included. 'diag' lines split the error per point: replica Vds against
* 2 Rb I_v, I_c/I_v against vcd/vrd, the dividers, and node A against vtp and B against
* vtm in mV. vds_err_max_pct, a_off_max_mv, b_off_max_mv: the largest magnitudes of
* those three over vc 0.15 .. 0.85 (systematic: no mismatch in this bench).
.include nominal.inc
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
* test cell: 5 units (as R1), ends at vt +- 0.5 mV through bench followers of vt
Etp tp0 0 vt 0 1
Etm tm0 0 vt 0 1
Vtp tp0 tp dc 0.5m
Vtm tm tm0 dc 0.5m
XT1 tp vg tm vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XT2 tp vg tm vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XT3 tp vg tm vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XT4 tp vg tm vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XT5 tp vg tm vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
* R2 = one Ru, measured the same way
Erp rp0 0 vt 0 1
Erm rm0 0 vt 0 1
Vrp rp0 rp dc 0.5m
Vrm rm rm0 dc 0.5m
XR2 rp rm 0 rppd w=4u l=20u
.control
set opcheck_nodes = ( vg vt )
set num_threads=1
let n = 17
let vcs = vector(17)*0.05 + 0.10
let xs = vector(17)
let xid = vector(17)
let xids = vector(17)
let vgs = vector(17)
let idds = vector(17)
let dvdss = vector(17)
let das = vector(17)
let dbs = vector(17)
let i = 0
while i < n
  alter @vvc[dc] = vcs[i]
  op
  let gc = i(vtp)/(v(tp)-v(tm))
  let r2 = (v(rp)-v(rm))/i(vrp)
  let xs[i] = r2*gc
  let xid[i] = v(vc)/(2*v(vref))
  let xids[i] = v(vc_s)/(2*v(vref_s))
  let vgs[i] = v(vg)
  let idds[i] = -i(vdd)
  let dvds = ((v(xc.a)-v(xc.b))/(v(xc.vtp)-v(xc.vtm)) - 1)*100
  let dvi = ((v(xc.nc)/v(xc.nr))/(v(xc.vcd)/v(xc.vrd)) - 1)*100
  let ddiv = ((v(xc.vcd)/v(xc.vrd))/(v(vc)/v(vref)) - 1)*100
  let dam = (v(xc.a)-v(xc.vtp))*1000
  let dbm = (v(xc.b)-v(xc.vtm))*1000
  let dvdss[i] = dvds
  let das[i] = dam
  let dbs[i] = dbm
  let vcnow = vcs[i]
  echo diag vc $&vcnow vds_err_pct $&dvds vi_err_pct $&dvi div_err_pct $&ddiv a_mv $&dam b_mv $&dbm
  let i = i + 1
end
print vcs xs xid vgs
* x against vc for the model bench (meas/model.py fits its line on it)
setplot new
let vc_source = const.vcs
let x = const.xs
let x_pin = const.xid
write ctrl_x.raw vc_source x x_pin
* error over vc 0.15 .. 0.85 (indices 1 .. 15)
let e = abs(xs/xid - 1)*100
let es = abs(xs/xids - 1)*100
let emax = 0
let esmax = 0
let dvmax = 0
let damax = 0
let dbmax = 0
let i = 1
while i < 16
  if e[i] > emax
    let emax = e[i]
  end
  if es[i] > esmax
    let esmax = es[i]
  end
  if abs(dvdss[i]) > dvmax
    let dvmax = abs(dvdss[i])
  end
  if abs(das[i]) > damax
    let damax = abs(das[i])
  end
  if abs(dbs[i]) > dbmax
    let dbmax = abs(dbs[i])
  end
  let i = i + 1
end
let x_lo = xs[0]
let x_hi = xs[16]
let x_err_pct = emax
let x_err_src_pct = esmax
let vg_lo = vecmin(vgs)
let vg_hi = vecmax(vgs)
let idd_ua = vecmax(idds)*1e6
echo "x_lo = $&x_lo"
echo "x_hi = $&x_hi"
echo "x_err_pct = $&x_err_pct"
echo "x_err_src_pct = $&x_err_src_pct"
echo "vg_lo = $&vg_lo"
echo "vg_hi = $&vg_hi"
echo "idd_ua = $&idd_ua"
echo "vds_err_max_pct = $&dvmax"
echo "a_off_max_mv = $&damax"
echo "b_off_max_mv = $&dbmax"
* D4: replica conductance against the test cell at x = 0.15 and 0.88
alter @vvc[dc] = 0.15
op
let irep = @n.xc.xmu1.nsg13_lv_pmos[ids] + @n.xc.xmu2.nsg13_lv_pmos[ids] + @n.xc.xmu3.nsg13_lv_pmos[ids] + @n.xc.xmu4.nsg13_lv_pmos[ids] + @n.xc.xmu5.nsg13_lv_pmos[ids]
let grep = irep/(v(xc.a)-v(xc.b))
let gc = i(vtp)/(v(tp)-v(tm))
let r2 = (v(rp)-v(rm))/i(vrp)
let rc6 = (v(xc.nc)-0)/r2
let irc = v(xc.nc)/(6*r2)
let vab = v(xc.a)-v(xc.b)
echo diag2 irep $&irep irc_est $&irc vab $&vab grep $&grep gc $&gc
let rep_vs_cell_pct_x015 = (grep/gc - 1)*100
echo "rep_vs_cell_pct_x015 = $&rep_vs_cell_pct_x015"
alter @vvc[dc] = 0.88
op
let irep = @n.xc.xmu1.nsg13_lv_pmos[ids] + @n.xc.xmu2.nsg13_lv_pmos[ids] + @n.xc.xmu3.nsg13_lv_pmos[ids] + @n.xc.xmu4.nsg13_lv_pmos[ids] + @n.xc.xmu5.nsg13_lv_pmos[ids]
let grep = irep/(v(xc.a)-v(xc.b))
let gc = i(vtp)/(v(tp)-v(tm))
let r2 = (v(rp)-v(rm))/i(vrp)
let rc6 = (v(xc.nc)-0)/r2
let irc = v(xc.nc)/(6*r2)
let vab = v(xc.a)-v(xc.b)
echo diag2 irep $&irep irc_est $&irc vab $&vab grep $&grep gc $&gc
let rep_vs_cell_pct_x088 = (grep/gc - 1)*100
echo "rep_vs_cell_pct_x088 = $&rep_vs_cell_pct_x088"
.endc
.include opcheck.inc
.end
