* cg_ota2
.subckt cg_ota2 vdd vss inp inn outp outn gp gn vcmref ib cw=40u
XMb0 ib ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 tail ib vss vss sg13_lv_nmos w=8u l=8u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM1 f1 inp tail vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2 f2 inn tail vss sg13_lv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMb1 vbp ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpb npb vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbc vbp vbpc npb vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 f1 vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM4 f2 vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMb2 vbpc ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRpc vdd npc vss rppd w=1u l=180u
XMpc vbpc vbpc npc vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3c gp vbpc f1 vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM4c gn vbpc f2 vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM7 n7 ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 n8 ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7c gp vbnc n7 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8c gn vbnc n8 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpbn vbnc vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbnc vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp outp gp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsn outn gn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRlp vdd outp vss rppd w=1u l=36u
XRln vdd outn vss rppd w=1u l=36u
XCcp outp f1 cap_cmim w={cw} l={cw}
XCcn outn f2 cap_cmim w={cw} l={cw}
Vlpcm1 outp outpc dc 0
Vlpcm2 outn outnc dc 0
XRcp outpc cms vss rhigh w=1u l=74u
XRcn outnc cms vss rhigh w=1u l=74u
XM12 ctail ib vss vss sg13_lv_nmos w=8u l=8u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 vdd cms ctail vss sg13_lv_nmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11a f1 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11b f2 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends cg_ota2
