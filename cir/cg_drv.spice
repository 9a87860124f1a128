* cg_drv: the output driver's OTA (gain Go = 7 around it in cg_out), into
* 1 pF per side at an output level vcm = 0.60 V. It is cg_ota2's circuit with
* three differences, each for the driver's loops: Cc = 0.34 pF (15u x 15u), since
* its feedback factor is 1/8; a CM-sense attenuator (below) that cuts its CM
* loop gain; and no exposed sink gates. In the attenuator and the TIA an outer
* CM loop trims cg_ota2's reference, so the attenuator must not be there (it
* would multiply the inner offset the outer loop has to absorb).
* First stage: NMOS pair (inputs at the driver's summing nodes, about
* vt - (vt - vcm)/8) folded into PMOS cascodes. Second stage: NMOS sinks with
* rppd loads from vdd (about 64 uA a side at vcm), Cc from each output to its
* fold node. CMFB: outputs averaged by two rhigh strips, compared with vcmref,
* drawing from the fold nodes. Sign: outp follows inp.
* ib: 5 uA sourced in by cg_bias. Current at tt: about 200 uA.
.subckt cg_drv vdd vss inp inn outp outn vcmref ib
* bias: ib diode; 5 uA unit 8u/8u: W/L = 1, and L = 8u keeps the mirrors within about 2 %
* over the 0.2-0.5 V spread of their drain voltages (2u/2u units put the CMFB 44 mV off,
* docs/notes/ota2-cm-offset.md)
XMb0 ib ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail 20 uA (m=4 of the ib diode's unit; bias mirrors share one draw): the pair runs 10 uA a side
XM5 tail ib vss vss sg13_lv_nmos w=8u l=8u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pair 40u/1u (4 fingers): weak inversion, gm near 0.27 mS at 10 uA, for noise (the
* attenuator OTA's input noise reaches the input about 1:1 at gsel 1; 4u/2u gave 97 nV
* of the 128 nV at tt, docs/notes/noise.md); sigma(Vos) about 0.6 mV (40 um2)
XM1 f1 inp tail vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2 f2 inn tail vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
* PMOS bias diode vbp (5 uA) and the folding sources
XMb1 vbp ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Mpb sits at the fold nodes' Vsd through Mpbc (gate vbpc), so the sources
* that copy it match its current (low-voltage cascode mirror)
XMpb npb vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbc vbp vbpc npb vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 4 fingers of Mpb's unit (one device, its mismatch that of its whole area): 20 uA = 10 pair + 5 CMFB + 5 fold, Vdsat under the 0.15 V left above f1
XM3 f1 vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM4 f2 vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
* cascode gate: vbpc = vdd - 5uA*47k - Vsg(Mpc); Mpc has M3c's current density, so f1 = vdd - 0.23 V (M3 saturated)
XMb2 vbpc ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRpc vdd npc vss rppd w=1u l=180u
XMpc vbpc vbpc npc vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* cascodes 5 uA: same W/L as Mpc
XM3c gp vbpc f1 vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM4c gn vbpc f2 vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* first-stage NMOS loads 5 uA (the ib unit), cascoded for a first-stage gain near 1000;
* the CMFB acts at f1/f2 instead
XM7 n7 ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 n8 ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7c gp vbnc n7 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8c gn vbnc n8 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode gate: a weak diode (1u/4u) at 5 uA sits a Vdsat or two above M7c's Vgs
XMpbn vbnc vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbnc vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second stage: sinks of W/L = 2 (gp near 0.5-0.6 V, room for the cascoded loads below
* and the PMOS cascodes above). Loads: 36 squares of 1u rppd (9.4 kOhm) from vdd; at
* the output level vcm = 0.6 V they carry about 64 uA a side, whose gm drives the 1 pF
* loads; a resistor's noise, not a PMOS source's.
XMsp outp gp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsn outn gn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRlp vdd outp vss rppd w=1u l=36u
XRln vdd outn vss rppd w=1u l=36u
* compensation: Cc 0.34 pF (15u x 15u) from each output to its fold node f1/f2
* (indirect, as in cg_ota2); with Go = 7 around it the loop crosses near 15 MHz
XCcp outp f1 cap_cmim w=15u l=15u
XCcn outn f2 cap_cmim w=15u l=15u
* CMFB: output average through 2 x 100 kOhm rhigh (a 0.14 uA load per 28 mV of DM swing)
* loop probes (0 V, wires except in the stb benches, which put their AC there)
Vlpcm1 outp outpc dc 0
Vlpcm2 outn outnc dc 0
XRcp outpc cms vss rhigh w=1u l=74u
XRcn outnc cms vss rhigh w=1u l=74u
* CM-sense attenuator: rhigh 1u x 7.4u (10 kOhm) from cms to vcmref scales the CM loop
* gain by 10k/(10k + 50k) and leaves the CM operating point where it is (cms = vcmref
* only when the output CM is vcmref). The driver's CM loop needs it (cg_out); in the
* attenuator and the TIA the outer CM loops hold the level and the inner loop is weak anyway.
XRca cms vcmref vss rhigh w=1u l=7.4u
* CMFB pair: the vcmref side is split in two halves that draw from the
* folding nodes f1/f2 (near vdd - 0.23 V, so the pair keeps
* 0.4 V of Vds); the sensing side returns to vdd. Output CM high -> less drawn
* from f1/f2 -> gp/gn rise -> sinks draw more -> outputs fall.
* m=5 (25 uA): the fold sources come out 7 % above their unit (their bias sink Mb1 sits at
* 0.7 V against the diode's 0.34 V), so the CMFB halves must draw 6.3 uA, not 5, at balance
XM12 ctail ib vss vss sg13_lv_nmos w=8u l=8u m=5 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 vdd cms ctail vss sg13_lv_nmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11a f1 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11b f2 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends cg_drv
