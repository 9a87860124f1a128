* cg_out: 1/x transimpedance stage and the Go driver
.subckt cg_out vdd vss iop ion outp outn vg vt vcm ib1 ib2 ib3 ib4
* cancel: one 4u x 100u rppd strip (5 Ru, 6.5 kOhm): about 38 uA at vdd - vt = 0.25 V,
* some 25 % above the copies' 31 uA (the attenuator OTA's sinks), so that the trim sinks
* always conduct
XRcap vdd iop vss rppd w=4u l=100u
XRcan vdd ion vss rppd w=4u l=100u
* trim sinks about 7 uA, 4u/4u: low gm (low noise), gates from the CM loop
XMtp iop cmg vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtn ion cmg vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* summing-node CM loop: cmg rises when the iop/ion average rises above vt
* loop probes (0 V, wires except in stb_out)
Vlps1 iop iopc dc 0
Vlps2 ion ionc dc 0
Xcm vdd vss iopc ionc vt cmg ib2 cg_cmamp
* dominant pole of the summing-node CM loop: 2 pF (36u x 36u) on the trim gates
XCcg cmg vss cap_cmim w=36u l=36u
* TIA: iop drives inp, so tn (outn) falls as iop rises (outp - outn = A (inp - inn));
* RF from iop to tn and from ion to tp closes the loop with negative feedback
Vlpt1 iop iopf dc 0
Vlpt2 ion ionf dc 0
* TIA OTA's CMFB probes (0 V, wires except in stb_out)
Vlpcm1 tp tcmp dc 0
Vlpcm2 tn tcmn dc 0
* TIA OTA: output stage at about four times its peak signal current (D17): loads of 10
* squares (2.6 kOhm, about 95 uA a side at vt), 8u/1u sinks over 2u x 4u of rppd.
* The sinks' W/L of 8 holds gtp/gtn near 0.48 V at ff_hot, above the 0.44 V that the
* first stage's load cascodes need there; 16u/1u sinks held them at 0.31 V, with the
* cascodes in triode and a TIA loop gain near 15 (docs/notes/thd-ff-extracted.md).
* Compensation: plain Miller, 28u x 28u (1.6 pF) from each output to its gp/gn through a
* 30-square nulling strip (8 kOhm, a left-half-plane zero near the crossing). The RF
* cells load the output with a few pF, and the cascode-source compensation of the
* attenuator's OTA left complex poles near 30 MHz here (stb_out, ss_cold, gsel 0:
* -9 deg), so this instance has no capacitor on its cascode sources or on gtp/gtn.
* docs/notes/tia-compensation.md gives the sweep.
Xtia vdd vss iopf ionf tp tn gtp gtn tcp tcn vr ib1 tcmp tcmn cg_ota2 lload=10u wsink=8u lsdeg=4u
XCmp tp nzp cap_cmim w=28u l=28u
XCmn tn nzn cap_cmim w=28u l=28u
XRzp nzp gtp vss rppd w=1u l=30u
XRzn nzn gtn vss rppd w=1u l=30u
* TIA output CM loop: tp/tn average above vt -> vr down
Vlpo1 tp tpc dc 0
Vlpo2 tn tnc dc 0
Xcmt vdd vss tpc tnc vt cmo ib4 cg_cmamp
* level shift and dominant pole as in cg_att: 44 kOhm, about 5 uA, 35 pF
XMls vr cmo vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRls vdd vr vss rppd w=1u l=170u
* 35 pF as five units of 68.87u x 68.87u, each within the kit's 5625 um2 of MIM a device
* (MIM.g), as cg_att's (docs/notes/mim-unit-size.md)
XCcmA cmo vss cap_cmim w=68.87u l=68.87u
XCcmB cmo vss cap_cmim w=68.87u l=68.87u
XCcmC cmo vss cap_cmim w=68.87u l=68.87u
XCcmD cmo vss cap_cmim w=68.87u l=68.87u
XCcmE cmo vss cap_cmim w=68.87u l=68.87u
XRFp1 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp2 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp3 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp4 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp5 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp6 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp7 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp8 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp9 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp10 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFp11 iop vg tn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn1 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn2 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn3 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn4 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn5 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn6 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn7 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn8 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn9 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn10 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XRFn11 ion vg tp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
* Cf across each RF, 30u x 30u (1.36 pF at the kit's 1.5 fF/um2): its zero offsets the summing-node pole in the
* TIA's feedback factor at gsel 1 (20u left the loop at 41 deg at ss_cold, gsel 1)
XCfp iop tn cap_cmim w=30u l=30u
XCfn ion tp cap_cmim w=30u l=30u
* driver: Rin one 4u x 120u strip, Rfb seven of the same in series (Go = 7, a ratio of like strips)
XRinp tn dp vss rppd w=4u l=60u
XRinn tp dn vss rppd w=4u l=60u
XRfbp1 dp fbp1 vss rppd w=4u l=60u
XRfbp2 fbp1 fbp2 vss rppd w=4u l=60u
XRfbp3 fbp2 fbp3 vss rppd w=4u l=60u
XRfbp4 fbp3 fbp4 vss rppd w=4u l=60u
XRfbp5 fbp4 fbp5 vss rppd w=4u l=60u
XRfbp6 fbp5 fbp6 vss rppd w=4u l=60u
XRfbp7 fbp6 outnf vss rppd w=4u l=60u
* loop probes at the output ends of Rfb (0 V, wires except in stb_out): the driver's
* CM loop runs through its CMFB and through Rfb to its own inputs, and both are opened
Vlpd3 outn outnf dc 0
XRfbn1 dn fbn1 vss rppd w=4u l=60u
XRfbn2 fbn1 fbn2 vss rppd w=4u l=60u
XRfbn3 fbn2 fbn3 vss rppd w=4u l=60u
XRfbn4 fbn3 fbn4 vss rppd w=4u l=60u
XRfbn5 fbn4 fbn5 vss rppd w=4u l=60u
XRfbn6 fbn5 fbn6 vss rppd w=4u l=60u
XRfbn7 fbn6 outpf vss rppd w=4u l=60u
Vlpd4 outp outpf dc 0
* driver OTA: dp drives inp, so outn falls as dp rises; Rfb from outn back to dp.
* Feedback factor 1/8 (cg_drv's Cc is set there).
Vlpd1 dp dpf dc 0
Vlpd2 dn dnf dc 0
* its CM loop (CMFB plus the Rfb path to its own inputs) had a loop gain near 800 and
* crossed at 37 MHz with no margin: cg_drv's CM-sense attenuator scales it by 1/6
* (docs/notes/out-cm-loops.md)
Xdrv vdd vss dpf dnf outp outn vcm ib3 cg_drv
* wire estimates: summing nodes and TIA outputs about 100 um each
Cw_iop iop vss 10f
Cw_ion ion vss 10f
Cw_tp tp vss 10f
Cw_tn tn vss 10f
* the TIA's and the CM amplifiers' own ports (those cells carry none, as the drawn core
* holds them too)
Cw_gtp gtp vss 3f
Cw_gtn gtn vss 3f
Cw_tcp tcp vss 2f
Cw_tcn tcn vss 2f
Cw_iopc iopc vss 3f
Cw_ionc ionc vss 3f
Cw_cmg cmg vss 3f
Cw_tpc tpc vss 3f
Cw_tnc tnc vss 3f
Cw_cmo cmo vss 3f
.ends cg_out
