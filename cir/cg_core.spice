* cg_core: control generator and attenuator
.subckt cg_core vdd vss vc vref ip in iop ion vg vt ib1 ib2 ib3 vgp vgn vgpf vgnf vgpc vgnc cmp cmn
Xctrl vdd vss vc vref vg vt ib1 cg_ctrl
Xatt vdd vss ip in iop ion vg vt ib2 ib3 vgp vgn vgpf vgnf vgpc vgnc cmp cmn cg_att

* wire estimates
* vg runs along the cell rows of the core and out to cg_out, about 400 um
Cw_vg vg vss 40f
.ends cg_core
