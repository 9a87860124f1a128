* cg_cmamp: common-mode amplifier for the loops that hold a node pair at the
* cell level vt (rule 2 of the plan): out = +A ((a + b)/2 - ref).
* Two NMOS pairs (a vs ref, b vs ref) folded into PMOS cascodes, so the pairs
* keep their Vds with inputs at vdd - 0.25 V; an NMOS mirror turns the fold
* currents into one single-ended output at an NMOS-gate level (it drives the
* gates of NMOS tails or trim sinks). Single stage: the load on out sets the
* dominant pole. ib: 5 uA sourced in by cg_bias. Current at tt: about 35 uA.
.subckt cg_cmamp vdd vss a b ref out ib
* bias diode, 5 uA unit
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tails 5 uA each (the unit)
XMta ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtb tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sensing pairs 10u/2u: sigma(Vos) about 0.9 mV each, 0.6 mV for the average
* (the plan asks 0.15 mV: a drawn common-centroid pair of 4x the area is the
* next step, docs/review.md)
XMa1 fx a ta vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 fy ref ta vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb1 fx b tb vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 fy ref tb vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS bias: diode at 5 uA; fold sources 10 uA (2 fingers of its unit) = 5 pairs + 5 fold
XMbp vbp ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Mpb sits at the fold nodes' Vsd through Mpbc (gate vbpc), so the sources
* that copy it match its current (low-voltage cascode mirror)
XMpb npb vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbc vbp vbpc npb vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpx fx vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XMpy fy vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
* cascode gate vbpc: vdd - 5uA*47k - Vsg, as in cg_ota2 (fold nodes at vdd - 0.23 V)
XMbc vbpc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRpc vdd npc vss rppd w=1u l=180u
XMpc vbpc vbpc npc vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcx x vbpc fx vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcy out vbpc fy vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* NMOS mirror 5 uA, cascoded (wide-swing): both lower devices see the same Vds
* whatever the output level, so the mirror adds no systematic offset (an
* uncascoded one gave 1.5 mV at an output level of 0.33 V); out needs >= 0.25 V
XMnx nx x vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMny ny x vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnxc x vbnc nx vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnyc out vbnc ny vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode gate: a weak diode (1u/4u) at 5 uA from a copy of the PMOS bias
XMpbn vbnc vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbnc vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cg_cmamp
