cusp-gain celldc: DC current in every triode cell at the whole circuit's operating point (D7)
* Prints the largest |DC drain current| of one unit among the R1 cells (cg_att) and the
* RF cells (cg_out), scaled to a whole set (times the units a side), in nA. The plan
* asks below 1 % of the signal current: 1 % of 5 uA (the peak input current at gsel 1)
* is 50 nA. Runs at the gsel given (default 1).
.include nominal.inc
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0
.control
set num_threads=1

* unit indices of one side: keep in step with cir/cg_att.spice and cir/cg_out.spice
set r1_units = ( 1 2 3 4 5 )
set rf_units = ( 1 2 3 4 5 6 7 8 9 10 11 )
op

* largest unit current of each set
let imax1 = 0
let n1 = 0
foreach u $r1_units
  let n1 = n1 + 1
  foreach side p n
    let a = abs(@n.xdut.xcore.xatt.xr1{$side}{$u}.nsg13_lv_pmos[ids])
    if a > imax1
      let imax1 = a
    end
  end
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
