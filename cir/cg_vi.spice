* cg_vi: degenerated NMOS pair, the V-to-I input stage. i = vid / (RS + 2/gm).
* RS = 3 Ru (about 4 kOhm, kS = RS/R2 = 3: ip/in swing 36 mV at gsel 0, D2),
* I RS about 0.4 V (D5). The tops of ip/in are degenerated PMOS sources; a CM
* loop (cg_cmamp) holds the ip/in average at vt by trimming the NMOS tails, so
* no DC flows in the attenuator cells (rule 2, D2). ib: 5 uA sourced in by
* cg_bias. Current at tt: about 215 uA.
.subckt cg_vi vdd vss inp inn ip in vt ib
* pair 40u/0.5u (4 fingers): moderate inversion at 100 uA, gm near 2 mS so that
* 2/gm (1 kOhm) is a quarter of RS; Vgs near 0.5 V leaves the tails room at
* 1.08 V with a 0.9 V input CM
XM1 ip inp s1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2 in inn s2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
* RS: three Ru strips (4u x 20u rppd) in series, matched to R2 in cg_att
XRS1 s1 rs1 vss rppd w=4u l=20u
XRS2 rs1 s2 vss rppd w=4u l=20u
* tails 100 uA each, 40u/1u (4 fingers): Vdsat near 0.1 V, saturated down to the
* input trough at ss_cold; gates from the CM loop
XMt1 s1 cmg vss vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMt2 s2 cmg vss vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
* tops: degenerated PMOS current sources, 100 uA each (20 fingers of the 5 uA diode's
* 10u/1u unit; one 200u device, not m=20, so that its mismatch is that of its whole area): high output resistance, so all of i goes into the attenuator network
* (a resistor top would take a share that changes with x). 10u/1u units in weak
* inversion keep Vdsat near 0.08 V; 700 Ohm of rppd (1/20 of the diode's 14 kOhm)
* drops 0.07 V and lowers their noise gm: 0.15 V of the 0.25 V from vdd to vt.
XMbd ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn pd ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRpd vdd sd vss rppd w=1u l=52u
XMpd pd pd sd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRdp vdd sp vss rppd w=20u l=52u
XMtp ip pd sp vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400u pd=400u
XRdn vdd sn vss rppd w=20u l=52u
XMtn in pd sn vdd sg13_lv_pmos w=200u l=1u ng=20 as=68p ad=68p ps=400u pd=400u
* ip/in CM loop: cmg rises when the ip/in average rises above vt
* loop probes at the CM amplifier's inputs (0 V, wires except in stb_att)
Vlpc1 ip ipc dc 0
Vlpc2 in inc dc 0
Xcm vdd vss ipc inc vt cmg ibc cg_cmamp
* dominant pole of the ip/in CM loop: 5 pF (58u x 58u) on the tail gates; without it the
* loop crossed near 55 MHz with no margin (stb_att, docs/notes/vi-cm-loop.md)
XCcg cmg vss cap_cmim w=58u l=58u
* 5 uA for the CM amplifier, from the PMOS diode
XRpc vdd sc vss rppd w=1u l=52u
XMpc ibc pd sc vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire estimate: ip/in run to the attenuator core, about 100 um each
Cw_ip ip vss 10f
Cw_in in vss 10f
.ends cg_vi
