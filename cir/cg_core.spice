* cg_core: the unit to be drawn (layout/core.py, next step): the control
* generator and the attenuator with its OTA, so that the replica, the R1 cells,
* R2 and the dividers share one common-centroid array.
* ib1: cg_ctrl, ib2: cg_att's OTA, ib3: cg_att's CM amplifier (5 uA each).
.subckt cg_core vdd vss vc vref ip in iop ion vg vt ib1 ib2 ib3
Xctrl vdd vss vc vref vg vt ib1 cg_ctrl
Xatt vdd vss ip in iop ion vg vt ib2 ib3 cg_att
* wire estimate: vg runs along the cell rows of the core and out to cg_out (about 400 um)
Cw_vg vg vss 40f
.ends cg_core
