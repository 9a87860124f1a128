cusp-gain celldc: DC current in every triode cell at the whole circuit's operating point (D7)
* Prints the largest |DC drain current| of one unit among the R1 cells (cg_att,
* 2 x 5 units) and the RF cells (cg_out, 2 x 9 units), scaled to a whole set (x5,
* x9), in nA. The plan asks below 1 % of the signal current: 1 % of 5 uA (the peak
* input current at gsel 1) is 50 nA. Runs at the gsel given (default 1).
.include nominal.inc
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0
.control
set num_threads=1
op
let imax1 = 0
let imaxf = 0
let a = abs(@n.xdut.xcore.xatt.xr1p1.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1p2.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1p3.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1p4.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1p5.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xout.xrfp1.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp2.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp3.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp4.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp5.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp6.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp7.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp8.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfp9.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xcore.xatt.xr1n1.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1n2.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1n3.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1n4.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xcore.xatt.xr1n5.nsg13_lv_pmos[ids])
if a > imax1
  let imax1 = a
end
let a = abs(@n.xdut.xout.xrfn1.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn2.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn3.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn4.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn5.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn6.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn7.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn8.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let a = abs(@n.xdut.xout.xrfn9.nsg13_lv_pmos[ids])
if a > imaxf
  let imaxf = a
end
let r1_idc_max_na = 1e9*imax1*5
let rf_idc_max_na = 1e9*imaxf*9
echo "r1_idc_max_na = $&r1_idc_max_na"
echo "rf_idc_max_na = $&rf_idc_max_na"
.endc
.include opcheck.inc
.end
