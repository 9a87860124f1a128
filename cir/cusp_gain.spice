* cusp_gain: dB-linear VGA
.subckt cusp_gain vdd vss inp inn outp outn vc vref vcm
Xbias vdd vss b1 b2 b3 b4 b5 b6 b7 b8 cg_bias
Xcore vdd vss vc vref ip in iop ion vg vt b1 b2 b3 vgp vgn vgpf vgnf vgpc vgnc cmp cmn cg_core
Xvi vdd vss inp inn ip in vt b4 cg_vi
Xout vdd vss iop ion outp outn vg vt vcm b5 b6 b7 b8 cg_out

* loop probes, wires except in the stability benches
Vlpa vgp vgpf dc 0
Vlpb vgn vgnf dc 0
Vlpo1 vgp vgpc dc 0
Vlpo2 vgn vgnc dc 0
Vlpcm1 vgp cmp dc 0
Vlpcm2 vgn cmn dc 0

* wire estimates
* vt runs to every block, about 600 um
Cw_vt vt vss 60f
.ends cusp_gain
