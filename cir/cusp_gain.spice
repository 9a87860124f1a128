* cusp_gain: dB-linear VGA
.subckt cusp_gain vdd vss inp inn outp outn vc vref vcm
Xbias vdd vss b1 b2 b3 b4 b5 b6 b7 b8 cg_bias
Xcore vdd vss vc vref ip in iop ion vg vt b1 b2 b3 cg_core
Xvi vdd vss inp inn ip in vt b4 cg_vi
Xout vdd vss iop ion outp outn vg vt vcm b5 b6 b7 b8 cg_out

* wire estimates
* vt runs to every block, about 600 um
Cw_vt vt vss 60f
.ends cusp_gain
