* cusp-gain: the parent cells, included by the whole-circuit benches (signoff
* supplies the leaf cells cg_bias, cg_ctrl, cg_ota_fs, cg_ota2, cg_drv and cg_cmamp)
.include ../cir/cg_vi.spice
.include ../cir/cg_att.spice
.include ../cir/cg_out.spice
.include ../cir/cg_core.spice
.include ../cir/cusp_gain.spice
