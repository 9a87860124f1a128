cusp-gain stb_out: loop gain and phase margin of every loop of the output stage
* Loops: tia_dm, tia_cmfb (the TIA OTA's own CMFB), tia_cm (the outer loop
* holding the TIA outputs at vt), sum_cm (summing nodes to vt by the trim sinks),
* drv_dm, drv_cm (the driver's CM loop: CMFB to vcm and the Rfb path to its
* inputs, opened together, since the Rfb path alone is positive through the
* tail's output resistance). The whole circuit, at the gsel given.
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
* loop tia_dm
alter @v.xdut.xout.vlpt1[acmag] = 1
alter @v.xdut.xout.vlpt1[acphase] = 0
alter @v.xdut.xout.vlpt2[acmag] = 1
alter @v.xdut.xout.vlpt2[acphase] = 180
ac dec 20 1 1g
let t_tia_dm = -((1)*v(xdut.iop) + (-1)*v(xdut.ion))/((1)*v(xdut.xout.iopf) + (-1)*v(xdut.xout.ionf))
write stb.raw t_tia_dm
alter @v.xdut.xout.vlpt1[acmag] = 0
alter @v.xdut.xout.vlpt1[acphase] = 0
alter @v.xdut.xout.vlpt2[acmag] = 0
alter @v.xdut.xout.vlpt2[acphase] = 0
* loop tia_cmfb
alter @v.xdut.xout.vlpcm1[acmag] = 1
alter @v.xdut.xout.vlpcm1[acphase] = 0
alter @v.xdut.xout.vlpcm2[acmag] = 1
alter @v.xdut.xout.vlpcm2[acphase] = 0
ac dec 20 1 1g
let t_tia_cmfb = -((1)*v(xdut.xout.tp) + (1)*v(xdut.xout.tn))/((1)*v(xdut.xout.tcmp) + (1)*v(xdut.xout.tcmn))
write stb.raw t_tia_cmfb
alter @v.xdut.xout.vlpcm1[acmag] = 0
alter @v.xdut.xout.vlpcm1[acphase] = 0
alter @v.xdut.xout.vlpcm2[acmag] = 0
alter @v.xdut.xout.vlpcm2[acphase] = 0
* loop tia_cm
alter @v.xdut.xout.vlpo1[acmag] = 1
alter @v.xdut.xout.vlpo1[acphase] = 0
alter @v.xdut.xout.vlpo2[acmag] = 1
alter @v.xdut.xout.vlpo2[acphase] = 0
ac dec 20 1 1g
let t_tia_cm = -((1)*v(xdut.xout.tp) + (1)*v(xdut.xout.tn))/((1)*v(xdut.xout.tpc) + (1)*v(xdut.xout.tnc))
write stb.raw t_tia_cm
alter @v.xdut.xout.vlpo1[acmag] = 0
alter @v.xdut.xout.vlpo1[acphase] = 0
alter @v.xdut.xout.vlpo2[acmag] = 0
alter @v.xdut.xout.vlpo2[acphase] = 0
* loop sum_cm
alter @v.xdut.xout.vlps1[acmag] = 1
alter @v.xdut.xout.vlps1[acphase] = 0
alter @v.xdut.xout.vlps2[acmag] = 1
alter @v.xdut.xout.vlps2[acphase] = 0
ac dec 20 1 1g
let t_sum_cm = -((1)*v(xdut.iop) + (1)*v(xdut.ion))/((1)*v(xdut.xout.iopc) + (1)*v(xdut.xout.ionc))
write stb.raw t_sum_cm
alter @v.xdut.xout.vlps1[acmag] = 0
alter @v.xdut.xout.vlps1[acphase] = 0
alter @v.xdut.xout.vlps2[acmag] = 0
alter @v.xdut.xout.vlps2[acphase] = 0
* loop drv_dm
alter @v.xdut.xout.vlpd1[acmag] = 1
alter @v.xdut.xout.vlpd1[acphase] = 0
alter @v.xdut.xout.vlpd2[acmag] = 1
alter @v.xdut.xout.vlpd2[acphase] = 180
ac dec 20 1 1g
let t_drv_dm = -((1)*v(xdut.xout.dp) + (-1)*v(xdut.xout.dn))/((1)*v(xdut.xout.dpf) + (-1)*v(xdut.xout.dnf))
write stb.raw t_drv_dm
alter @v.xdut.xout.vlpd1[acmag] = 0
alter @v.xdut.xout.vlpd1[acphase] = 0
alter @v.xdut.xout.vlpd2[acmag] = 0
alter @v.xdut.xout.vlpd2[acphase] = 0
* loop drv_cm: the driver's whole CM loop, opened at its CMFB sense and at both Rfb
alter @v.xdut.xout.xdrv.vlpcm1[acmag] = 1
alter @v.xdut.xout.xdrv.vlpcm2[acmag] = 1
alter @v.xdut.xout.vlpd3[acmag] = 1
alter @v.xdut.xout.vlpd4[acmag] = 1
ac dec 20 1 1g
let t_drv_cm = -((1)*v(outp) + (1)*v(outn))/((1)*v(xdut.xout.xdrv.outpc) + (1)*v(xdut.xout.xdrv.outnc))
write stb.raw t_drv_cm
alter @v.xdut.xout.xdrv.vlpcm1[acmag] = 0
alter @v.xdut.xout.xdrv.vlpcm2[acmag] = 0
alter @v.xdut.xout.vlpd3[acmag] = 0
alter @v.xdut.xout.vlpd4[acmag] = 0
.endc
.include opcheck.inc
.end
