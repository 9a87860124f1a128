* cusp_gain: the whole dB-linear VGA. A = K (1/x)(1 - x)/(1 + x), x = vc/(2 vref).
* Ports: vdd vss, inputs inp/inn (CM 0.9 V from the source), outputs outp/outn
* (CM = vcm, 1 pF each in the benches), control vc, reference vref, vcm.
* Bias: cg_bias's eight 5 uA outputs, one per consumer.
.subckt cusp_gain vdd vss inp inn outp outn vc vref vcm
Xbias vdd vss b1 b2 b3 b4 b5 b6 b7 b8 cg_bias
Xcore vdd vss vc vref ip in iop ion vg vt b1 b2 b3 cg_core
Xvi vdd vss inp inn ip in vt b4 cg_vi
Xout vdd vss iop ion outp outn vg vt vcm b5 b6 b7 b8 cg_out
* wire estimates: vt runs to every block (about 600 um)
Cw_vt vt vss 60f
.ends cusp_gain
