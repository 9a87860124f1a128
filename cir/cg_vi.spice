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
* loop probes ahead of both CM paths, the slow one and the fast one below (0 V, wires
* except in stb_att, whose vi_cm opens the two together)
Vlpc1 ip ipc dc 0
Vlpc2 in inc dc 0
Xcm vdd vss ipc inc vt cmg ibc cg_cmamp
* 5 pF (58u x 58u) on the tail gate: the dominant pole of the slow loop. The CM amplifier
* has poles near 2 MHz, and ip/in share their CM with the virtual grounds through R1/R2:
* without the fast path below, 2.5 pF left 44 deg at ff_hot, gsel 1, once the attenuator
* OTA's CMFB was halved (docs/notes/ota-cmfb-loops.md)
XCcg cmg vss cap_cmim w=58u l=58u

* fast CM path: a proportional term on cmg beside the CM amplifier's integral one
* The R1 cells' even-order current is common mode, and ip/in are fed by current sources,
* so without a hold near 2 MHz their CM swings at twice the tone and the cells mix it into
* third order (docs/notes/vi-cm-hold.md). The path is AC-coupled, so the DC level stays
* the CM amplifier's.

* CM sense: 400 kOhm rhigh (294 squares) and 0.5 pF from each of ip/in
* A pair on ip and in directly reads the +-40 mV of DM swing at gsel 0 through its offset
* as a false CM at twice the tone. The strips take at most 0.3 % of the signal current;
* the capacitors hold the sense node's gain near 0.9 above 1 MHz.
XRcs1 ipc cms vss rhigh w=1u l=294u
XRcs2 inc cms vss rhigh w=1u l=294u
XCcs1 ipc cms cap_cmim w=18u l=18u
XCcs2 inc cms cap_cmim w=18u l=18u

* pair against vt, 20 uA from four ib units
* 20u/0.5u runs in weak inversion (gm/Id about 25/V); both drains carry equal strips, so
* the pair sees equal Vds and short-channel DIBL adds no offset
XMfa fa cms ft vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XMfb fb vt ft vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XMft ft ib vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1u x 75u rppd (about 20 kOhm): 0.2-0.32 V at 10-15 uA keeps fb clear of the pair's knee
XRfa vdd fa vss rppd w=1u l=75u
XRfb vdd fb vss rppd w=1u l=75u

* 5 pF (58u x 58u) from fb to the tail gate: with XCcg a divider of about 0.45, and the
* slow loop's integrating capacitance rises to about 10 pF (fb is an AC ground to it)
XCf fb cmg cap_cmim w=58u l=58u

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
* fast CM path: sense node and the fb line to the tail gate, about 30 and 50 um
Cw_cms cms vss 3f
Cw_fb fb vss 5f
.ends cg_vi
