* cg_att: the current-mode attenuator
.subckt cg_att vdd vss ip in iop ion vg vt ib ib2 vgp vgn vgpf vgnf vgpc vgnc cmp cmn
* R2: one Ru each (4u x 20u rppd, about 1.3 kOhm)
XR2p ip vgp vss rppd w=4u l=20u
XR2n in vgn vss rppd w=4u l=20u
* R1: 5 triode units each (18u/3u, 2 fingers: W/L 30 in all, 270 um2 for matching);
* with vt = vdd - 0.25 V, x = 0.88 is reached with vg above 0.10 V at ss_hot with res bcs,
* the worst crossing (docs/notes/headroom.md)
XR1p1 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p2 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p3 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p4 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1p5 ip vg vgn vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n1 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n2 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n3 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n4 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XR1n5 in vg vgp vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
* virtual grounds: outp = vgp fed back to inn, outn = vgn fed back to inp
* The OTA's inputs vgpf/vgnf, its CM sense cmp/cmn and the outer CM loop's vgpc/vgnc are
* vgp/vgn through 0 V loop probes in cusp_gain, which keeps ideal sources out of the core.
* attenuator OTA: cascode-source compensation, 32u x 32u (2 pF) from each virtual ground
* to the OTA's load cascode source on its side (cp under gp, which drives vgp): the loop crosses at
* 4-24 MHz over the corners with 63 deg or more (stb_att); 40u took bandwidth at ff_hot_lowv
Xota vdd vss vgnf vgpf vgp vgn gp gn cp cn vr ib cmp cmn cg_ota2
XCcp vgp cp cap_cmim w=32u l=32u
XCcn vgn cn cap_cmim w=32u l=32u
* dominant pole on the OTA's gp/gn: 14u x 14u (0.4 pF) each
XCgp gp vss cap_cmim w=14u l=14u
XCgn gn vss cap_cmim w=14u l=14u
* outer CM loop: vgp/vgn average above vt -> cmo up -> more current in Mls -> vr down
Xcma vdd vss vgpc vgnc vt cmo ib2 cg_cmamp
* level shift: 44 kOhm (rppd 1u x 170u) carries what the loop sets, about 5 uA for vr near
* vt (a drop near 0.25 V); 1u/4u keeps gm near 25 uS, so the shift's gain is about 1
XMls vr cmo vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRls vdd vr vss rppd w=1u l=170u
* dominant pole of the outer loop: 35 pF (154u x 154u cap_cmim) puts its crossover below
* 1 MHz, under the OTA's own loops (10 pF left 50 deg once the OTA got its larger Cc,
* 25 pF 56 deg at ss_cold once its sinks ran at 31 uA), split in 5 equal units
* for the kit's 5625 um2 MIM limit
XCcmA cmo vss cap_cmim w=68.87u l=68.87u
XCcmB cmo vss cap_cmim w=68.87u l=68.87u
XCcmC cmo vss cap_cmim w=68.87u l=68.87u
XCcmD cmo vss cap_cmim w=68.87u l=68.87u
XCcmE cmo vss cap_cmim w=68.87u l=68.87u
* copies: the sinks' size (8u/1u) and their degeneration strip (2u x 24u rppd, about
* 0.1 V at 31 uA), drains at the TIA summing nodes (Vds matched at vt)
XMcp iop gp ncp vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcn ion gn ncn vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRdcp ncp vss vss rppd w=2u l=24u
XRdcn ncn vss vss rppd w=2u l=24u
* wire estimates inside the core (about 50 um each)
Cw_vgp vgp vss 5f
Cw_vgn vgn vss 5f
.ends cg_att
