* The cells of bench gainlaw
* cg_bias
.subckt cg_bias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8
XMN1 vgn vgn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2a vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2b vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2c vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2d vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR1 ns vss vss rppd w=1u l=160u
XMP1 vgn vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 vpb vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCP vdd vpb cap_cmim w=26u l=26u
XMS1a s1 vgn vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1b s2 vgn s1 vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1c s vgn s2 vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 s vgn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSK vpb s vgn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB nb vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 nb na vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 vbp nb na vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRC na vss vss rppd w=1u l=233u
XMNP vbp vgn vss vss sg13_lv_nmos w=1.6u l=4u as=0.54p ad=0.54p ps=4.28u pd=4.28u
XMNC vpc vgn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCB vpc vpc vdd vdd sg13_lv_pmos w=2u l=5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPR xr vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPRC vbp vpc xr vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCF vdd vbp cap_cmim w=26u l=26u
XMO1 x1 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC1 ib1 vpc x1 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO2 x2 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC2 ib2 vpc x2 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO3 x3 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC3 ib3 vpc x3 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO4 x4 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC4 ib4 vpc x4 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO5 x5 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC5 ib5 vpc x5 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO6 x6 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC6 ib6 vpc x6 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO7 x7 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC7 ib7 vpc x7 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMO8 x8 vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMC8 ib8 vpc x8 vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cw_vbp vbp vss 20f
Cw_vpc vpc vss 20f
Cw_vgn vgn vss 10f
Cw_ib1 ib1 vss 10f
Cw_ib2 ib2 vss 10f
Cw_ib3 ib3 vss 10f
Cw_ib4 ib4 vss 10f
Cw_ib5 ib5 vss 10f
Cw_ib6 ib6 vss 10f
Cw_ib7 ib7 vss 10f
Cw_ib8 ib8 vss 10f
.ends cg_bias

* cg_ctrl
.subckt cg_ctrl vdd vss vc vref vg vt ib
XMB0A ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB0B ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1A vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1B vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB0A vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB0B vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRCB vdd cb vss rppd w=1u l=292u
XMCB1 vbc vbc cb vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XMCB2 vbc vbc cb vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XMB2A vbc ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1 vbn vbn nb vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XMNB2 vbn vbn nb vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XRNB nb vss vss rppd w=1u l=560u
XRDC1 vc dc1 vss rhigh w=1u l=169u
XRDC2 dc1 dc2 vss rhigh w=1u l=169u
XRDC3 dc2 vc4 vss rhigh w=1u l=169u
XRDC4 vc4 vss vss rhigh w=1u l=169u
XRDR1 vref dr1 vss rhigh w=1u l=169u
XRDR2 dr1 dr2 vss rhigh w=1u l=169u
XRDR3 dr2 vr4 vss rhigh w=1u l=169u
XRDR4 vr4 vss vss rhigh w=1u l=169u
XRA1 vdd ra1 vss rppd w=4u l=20u
XRA2 ra1 ra2 vss rppd w=4u l=20u
XRA3 ra2 ra3 vss rppd w=4u l=20u
XRA4 ra3 ra4 vss rppd w=4u l=20u
XRA5 ra4 ra5 vss rppd w=4u l=20u
XRA6 ra5 ra6 vss rppd w=4u l=20u
XRA7 ra6 ra7 vss rppd w=4u l=20u
XRA8 ra7 ra8 vss rppd w=4u l=20u
XRA9 ra8 ra9 vss rppd w=4u l=20u
XRA10 ra9 ra10 vss rppd w=4u l=20u
XRA11 ra10 vtp vss rppd w=4u l=20u
XRB1 vtp vt vss rppd w=4u l=20u
XRB2 vt vtm vss rppd w=4u l=20u
XCVT vt vdd cap_cmim w=36u l=36u
XM1T1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1T2 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRG1 nr nrg vss rppd w=2u l=6u
XM1A d1a nrg t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM1B d1b vr4 t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM1C d1a d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM1D d1b d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM1E g1 d1b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM1L1 g1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1 d1b z1 cap_cmim w=97u l=97u
XRZ1 z1 g1 vss rppd w=1u l=200u
XMR vtm g1 nr vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRV1 nr rv1 vss rppd w=4u l=20u
XRV2 rv1 rv2 vss rppd w=4u l=20u
XRV3 rv2 rv3 vss rppd w=4u l=20u
XRV4 rv3 rv4 vss rppd w=4u l=20u
XRV5 rv4 rv5 vss rppd w=4u l=20u
XRV6 rv5 vss vss rppd w=4u l=20u
XM2T1 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2T2 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRG2 nc ncg vss rppd w=2u l=6u
XM2A d2a ncg t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2B d2b vc4 t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XM2C d2a d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM2D d2b d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM2E g2 d2b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM2L1 g2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC2 d2b z2 cap_cmim w=97u l=97u
XRZ2 z2 g2 vss rppd w=1u l=200u
XMC b g2 nc vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRC1 nc rc1 vss rppd w=4u l=20u
XRC2 rc1 rc2 vss rppd w=4u l=20u
XRC3 rc2 rc3 vss rppd w=4u l=20u
XRC4 rc3 rc4 vss rppd w=4u l=20u
XRC5 rc4 rc5 vss rppd w=4u l=20u
XRC6 rc5 vss vss rppd w=4u l=20u
XMU1 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XMU2 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XMU3 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XMU4 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XMU5 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u
XM3T1 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T2 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3T3 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRG3 a ag vss rppd w=2u l=6u
XM3A f3a ag t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u
XM3B f3b vtp t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u
XRT3A vdd f3a vss rppd w=2u l=292u
XRT3B vdd f3b vss rppd w=2u l=292u
XM3C m3a vbc f3a vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM3D o3 vbc f3b vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM3N m3a vbn e3a vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM3H o3 vbn e3b vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM3E e3a m3a vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3F e3b m3a vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3X vss o3 vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMS a vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=32u pd=32u
XMS2 a pd3 vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u
XMPD pd3 pd3 vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMCC pd3 g2 ncc vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XRCC1 ncc rcc1 vss rppd w=1u l=20u
XRCC2 rcc1 rcc2 vss rppd w=1u l=20u
XRCC3 rcc2 rcc3 vss rppd w=1u l=20u
XRCC4 rcc3 rcc4 vss rppd w=1u l=20u
XRCC5 rcc4 rcc5 vss rppd w=1u l=20u
XRCC6 rcc5 vss vss rppd w=1u l=20u
XM3G a o3 vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3 a z3 cap_cmim w=160u l=160u
XRZ3 z3 o3 vss rppd w=1u l=150u
XM4T1 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T2 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4T3 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4A f4a vtm t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u
XRG4 b bg vss rppd w=2u l=6u
XM4B f4b bg t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u
XRT4A vdd f4a vss rppd w=2u l=292u
XRT4B vdd f4b vss rppd w=2u l=292u
XM4C m4a vbc f4a vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM4D o4 vbc f4b vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM4N m4a vbn e4a vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM4H o4 vbn e4b vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XM4E e4a m4a vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4F e4b m4a vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4X vss o4 vss vss sg13_lv_nmos w=3u l=48u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4G vg o4 vss vss sg13_lv_nmos w=2.9u l=4u as=0.99p ad=0.99p ps=6.48u pd=6.48u
XM4L1 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4L2 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4L3 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4L4 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC4 o4 z4 cap_cmim w=163u l=163u
XRZ4 z4 vg vss rppd w=1u l=150u
.ends cg_ctrl

* cg_cmamp
.subckt cg_cmamp vdd vss a b ref out ib
XMb0 ib ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMta ta ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtb tb ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa1 fx a ta vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMa2 fy ref ta vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb1 fx b tb vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 fy ref tb vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbp vbp ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpb npb vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpbc vbp vbpc npb vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMpx fx vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XMpy fy vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XMbc vbpc ib vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRpc vdd npc vss rppd w=1u l=180u
XMpc vbpc vbpc npc vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcx x vbpc fx vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcy out vbpc fy vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMnx nx x vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMny ny x vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnxc x vbnc nx vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnyc out vbnc ny vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpbn vbnc vbp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMbnc vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cg_cmamp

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

* cg_drv
.subckt cg_drv vdd vss inp inn outp outn vcmref ib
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
XCcp outp f1 cap_cmim w=15u l=15u
XCcn outn f2 cap_cmim w=15u l=15u
Vlpcm1 outp outpc dc 0
Vlpcm2 outn outnc dc 0
XRcp outpc cms vss rhigh w=1u l=74u
XRcn outnc cms vss rhigh w=1u l=74u
XRca cms vcmref vss rhigh w=1u l=7.4u
XM12 ctail ib vss vss sg13_lv_nmos w=8u l=8u m=5 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 vdd cms ctail vss sg13_lv_nmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11a f1 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11b f2 vcmref ctail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends cg_drv
