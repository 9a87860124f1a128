cusp-gain celldc: DC current in every triode cell at the whole circuit's operating point (D7)
* Prints the largest |DC drain current| of one unit among the R1 cells (cg_att) and the
* RF cells (cg_out), scaled to a whole set (times the units a side), in nA. The plan
* asks below 1 % of the signal current: 1 % of 5 uA (the peak input current at gsel 1)
* is 50 nA. Runs at the gsel given (default 1).
* The R1 units are read on twins, so that the reading names no device inside the core (an
* extracted core renumbers them): a bench copy of one unit a side whose terminals follow
* the real unit's nodes through E sources. With no mismatch every unit of a side carries
* its twin's current.
.include nominal.inc
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0

* R1 twins: drain ip/in, gate vg, source vgn/vgp, well vt
Etwin_ip twin_ip 0 xdut.ip 0 1
Etwin_in twin_in 0 xdut.in 0 1
Etwin_vg twin_vg 0 xdut.vg 0 1
Etwin_vgp twin_vgp 0 xdut.vgp 0 1
Etwin_vgn twin_vgn 0 xdut.vgn 0 1
Etwin_vt twin_vt 0 xdut.vt 0 1
XTwinP twin_ip twin_vg twin_vgn twin_vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XTwinN twin_in twin_vg twin_vgp twin_vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u

.control
set num_threads=1

* units a side: keep in step with cir/cg_att.spice and cir/cg_out.spice
let n1 = 5
set rf_units = ( 1 2 3 4 5 6 7 8 9 10 11 )
op

* largest unit current of each set
let imax1 = abs(@n.xtwinp.nsg13_lv_pmos[ids])
let a = abs(@n.xtwinn.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let imaxf = 0
let nf = 0
foreach u $rf_units
  let nf = nf + 1
  foreach side p n
    let a = abs(@n.xdut.xout.xrf{$side}{$u}.nsg13_lv_pmos[ids])
    if a > imaxf
      let imaxf = a
    end
  end
end
let r1_idc_max_na = 1e9*imax1*n1
let rf_idc_max_na = 1e9*imaxf*nf
echo "r1_idc_max_na = $&r1_idc_max_na"
echo "rf_idc_max_na = $&rf_idc_max_na"
.endc
.include opcheck.inc
.end
