cusp-gain stb_att: loop gain and phase margin of every loop of the attenuator and its input
* Loops: att_dm (cg_ota2 holding the virtual grounds, differential), att_cmfb
* (the OTA's own CMFB), att_cm (the outer CM loop to vt), vi_cm (cg_vi's ip/in
* CM loop). The whole circuit, at the gsel given.
* Each loop is opened at 0 V probe sources in series with a high-impedance
* input (a MOS gate or a 100 kOhm CM-sense strip) fed from a low-impedance
* node, so the voltage injection alone gives the loop gain T = -v(return)/
* v(forward); DM loops are driven in antiphase on both probes, CM loops in
* phase. The loop gains go to stb.raw, one plot a loop, and meas/stb.py prints
* pm_deg once per loop.
.include nominal.inc
* this bench runs at the gsel its row gives: {gsel}
.param gsel_here={gsel}
.include top.inc
.include dut.inc
.include opguess.inc
Vdd vdd 0 {vdd}
Vsig inps inns dc 0
.control
set num_threads=1
set appendwrite
* loop att_dm
alter @v.xdut.vlpa[acmag] = 1
alter @v.xdut.vlpa[acphase] = 0
alter @v.xdut.vlpb[acmag] = 1
alter @v.xdut.vlpb[acphase] = 180
ac dec 20 1 1g
let t_att_dm = -((1)*v(xdut.vgp) + (-1)*v(xdut.vgn))/((1)*v(xdut.vgpf) + (-1)*v(xdut.vgnf))
write stb.raw t_att_dm
alter @v.xdut.vlpa[acmag] = 0
alter @v.xdut.vlpa[acphase] = 0
alter @v.xdut.vlpb[acmag] = 0
alter @v.xdut.vlpb[acphase] = 0
* loop att_cmfb
alter @v.xdut.vlpcm1[acmag] = 1
alter @v.xdut.vlpcm1[acphase] = 0
alter @v.xdut.vlpcm2[acmag] = 1
alter @v.xdut.vlpcm2[acphase] = 0
ac dec 20 1 1g
let t_att_cmfb = -((1)*v(xdut.vgp) + (1)*v(xdut.vgn))/((1)*v(xdut.cmp) + (1)*v(xdut.cmn))
write stb.raw t_att_cmfb
alter @v.xdut.vlpcm1[acmag] = 0
alter @v.xdut.vlpcm1[acphase] = 0
alter @v.xdut.vlpcm2[acmag] = 0
alter @v.xdut.vlpcm2[acphase] = 0
* loop att_cm
alter @v.xdut.vlpo1[acmag] = 1
alter @v.xdut.vlpo1[acphase] = 0
alter @v.xdut.vlpo2[acmag] = 1
alter @v.xdut.vlpo2[acphase] = 0
ac dec 20 1 1g
let t_att_cm = -((1)*v(xdut.vgp) + (1)*v(xdut.vgn))/((1)*v(xdut.vgpc) + (1)*v(xdut.vgnc))
write stb.raw t_att_cm
alter @v.xdut.vlpo1[acmag] = 0
alter @v.xdut.vlpo1[acphase] = 0
alter @v.xdut.vlpo2[acmag] = 0
alter @v.xdut.vlpo2[acphase] = 0
* loop vi_cm
alter @v.xdut.xvi.vlpc1[acmag] = 1
alter @v.xdut.xvi.vlpc1[acphase] = 0
alter @v.xdut.xvi.vlpc2[acmag] = 1
alter @v.xdut.xvi.vlpc2[acphase] = 0
ac dec 20 1 1g
let t_vi_cm = -((1)*v(xdut.ip) + (1)*v(xdut.in))/((1)*v(xdut.xvi.ipc) + (1)*v(xdut.xvi.inc))
write stb.raw t_vi_cm
alter @v.xdut.xvi.vlpc1[acmag] = 0
alter @v.xdut.xvi.vlpc1[acphase] = 0
alter @v.xdut.xvi.vlpc2[acmag] = 0
alter @v.xdut.xvi.vlpc2[acphase] = 0
.endc
.include opcheck.inc
.end
