* cg_vi: degenerated NMOS pair, the V-to-I input stage
.subckt cg_vi vdd vss inp inn ip in vt ib

* input pair
* 80u/0.5u (8 fingers) at 124 uA: gm 2.36 mS at tt, so 2/gm (0.85 kOhm) and RS give
* RS_eff = 3.58 kOhm with the source's 2 x 50 Ohm (kS' = 2.72); Vgs 0.43 V at ss_cold
XM1 ip inp s1 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=160u pd=160u
XM2 in inn s2 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=160u pd=160u

* RS: two Ru strips (4u x 20u rppd), matched to R2 in cg_att
XRS1 s1 rs1 vss rppd w=4u l=20u
XRS2 rs1 s2 vss rppd w=4u l=20u

* tail, 240 uA into the centre tap of RS, gate from the CM loop
* One tail at the tap carries only common-mode current, so its noise and its mismatch
* reach ip/in equally and leave the signal (split tails put 7-11 nV/rtHz and 2.5 mV of
* offset sigma on the input). RS then carries I DC: 0.16 V per half, which the tail
* can spare because the pair's sources sit at 0.47 V even at ss_cold.
* 80u/1u (8 fingers): Vdsat 0.13-0.19 V over the corners against a Vds of 0.30 V or more
XMt rs1 cmg vss vss sg13_lv_nmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=160u pd=160u

* bias diode for the tops: 5 uA from cg_bias
XMbd ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbn pd ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS diode 20u/1u (2 fingers) at 5 uA, the unit of the tops: weak inversion, so the
* tops' model Vdsat is 0.147 V at ss_hot
* 1u x 55u rppd (about 14 kOhm): 0.08 V, the tops' degeneration scaled by 24
XRpd vdd sd vss rppd w=1u l=55u
XMpd pd pd sd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40u pd=40u

* tops: degenerated PMOS sources, 124 uA each at tt
* 24 units of the diode in one 480u device (48 fingers), so that its mismatch is that of
* its whole area. A resistor top would take a share of i that changes with x.
* 24u x 55u rppd (about 590 Ohm): 0.08 V inside the 0.25 V from vdd to vt; at the crest
* of gsel 0, ss_hot, the tops still hold 99 % of their current (docs/notes/vi-tops-headroom.md)
XRdp vdd sp vss rppd w=24u l=55u
XMtp ip pd sp vdd sg13_lv_pmos w=480u l=1u ng=48 as=163.2p ad=163.2p ps=960u pd=960u
XRdn vdd sn vss rppd w=24u l=55u
XMtn in pd sn vdd sg13_lv_pmos w=480u l=1u ng=48 as=163.2p ad=163.2p ps=960u pd=960u

* ip/in CM loop: cmg rises when the ip/in average rises above vt
* loop probes at the CM amplifier's inputs (0 V, wires except in stb_att)
Vlpc1 ip ipc dc 0
Vlpc2 in inc dc 0
Xcm vdd vss ipc inc vt cmg ibc cg_cmamp
* 5 pF (58u x 58u) on the tail gate: the dominant pole of the loop. The CM amplifier has
* poles near 2 MHz, and ip/in share their CM with the virtual grounds through R1/R2, so
* the loop must cross below about 1 MHz: 2.5 pF left 44 deg at ff_hot, gsel 1, once the
* attenuator OTA's CMFB was halved (docs/notes/ota-cmfb-loops.md)
XCcg cmg vss cap_cmim w=58u l=58u

* 5 uA for the CM amplifier, a unit copy of the diode
XRpc vdd sc vss rppd w=1u l=55u
XMpc ibc pd sc vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40u pd=40u

* wire estimates
* ip/in to the attenuator core, about 100 um each
Cw_ip ip vss 10f
Cw_in in vss 10f
* pair sources, RS tap and tail drain, about 50 um each
Cw_s1 s1 vss 5f
Cw_s2 s2 vss 5f
Cw_rs1 rs1 vss 5f
* top gate bus across both tops and the CM amplifier's source, about 150 um
Cw_pd pd vss 15f
* tail gate line, about 60 um
Cw_cmg cmg vss 6f
* the CM amplifier's inputs (cg_cmamp carries no estimates, as the drawn core holds it)
Cw_ipc ipc vss 3f
Cw_inc inc vss 3f
.ends cg_vi
