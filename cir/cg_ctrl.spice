* cg_ctrl: replica-servoed control generator
.subckt cg_ctrl vdd vss vc vref vg vt ib

* bias from ib (Nb unit 2u/4u and Pb unit 4u/4u at 2.5 uA)
XMB0A ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for ib, half of 5 uA
XMB0B ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for ib, other half
XMB1A vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA into the PMOS bias diode
XMB1B vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA into the PMOS bias diode
XMPB0A vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode, 2.5 uA
XMPB0B vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode, 2.5 uA
* A3/A4 folded-cascode biases (each a replica of the branch it biases):
* vbc: fold nodes at vdd - 2.5 uA * Rcb ~ vdd - 0.19 V (cascode diodes at the cascodes' density),
* so each Rt (= Rcb/2, same strip) carries 5 uA: 3.75 uA pair half + 1.25 uA fold
XRCB vdd cb vss rppd w=2u l=584u $ ~76 kOhm: 0.19 V at 2.5 uA, same strip as Rt (tracks it)
XMCB1 vbc vbc cb vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode unit as diode, 1.25 uA
XMCB2 vbc vbc cb vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode unit as diode, 1.25 uA
XMB2A vbc ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA sink of the vbc branch
* vbn: NMOS cascode gate, bottom mirror drains at 2.5 uA * Rnb ~ 0.36 V
XMPB1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pb, 2.5 uA into the vbn branch
XMNB1 vbn vbn nb vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode unit as diode, 1.25 uA (16/2 in two fingers: weak inversion, knee ~0.1 V)
XMNB2 vbn vbn nb vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode unit as diode, 1.25 uA
XRNB nb vss vss rppd w=1u l=560u $ ~146 kOhm: nb ~0.36 V at 2.5 uA puts the mirror drains (e3a, e4a 0.36-0.40 V) past the 3/48 knee (~0.33 V) and leaves the cascodes 0.10-0.15 V

* dividers /3 of rppd 250 kOhm strips, 1.5 MOhm each (D3): a third rather than a quarter cuts the weight of the A1/A2 offsets by 4/3
XRDC1 vc dc1 vss rppd w=1u l=962u $ 250 kOhm rppd strip, 0.06 % (top 1 of 4), matched to the vref divider
XRDC2 dc1 dc2 vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 2 of 4)
XRDC3 dc2 dc3 vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 3 of 4)
XRDC4 dc3 vcd vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 4 of 4)
XRDC5 vcd dc5 vss rppd w=1u l=962u $ 250 kOhm rppd strip (bottom 1 of 2)
XRDC6 dc5 vss vss rppd w=1u l=962u $ 250 kOhm rppd strip (bottom 2 of 2): vcd = vc/3, at most 0.3 V for the PMOS pair at 1.08 V
XRDR1 vref dr1 vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 1 of 4)
XRDR2 dr1 dr2 vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 2 of 4)
XRDR3 dr2 dr3 vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 3 of 4)
XRDR4 dr3 vrd vss rppd w=1u l=962u $ 250 kOhm rppd strip (top 4 of 4)
XRDR5 vrd dr5 vss rppd w=1u l=962u $ 250 kOhm rppd strip (bottom 1 of 2)
XRDR6 dr5 vss vss rppd w=1u l=962u $ 250 kOhm rppd strip (bottom 2 of 2): vrd = vref/3

* level string vdd - Ra - vtp - Rb - vt - Rb - vtm - Mr
XRA1 vdd ra1 vss rppd w=4u l=20u $ Ra = 11 Ru: drop 11/8 vrd = 0.229 V, so vt = vdd - 12/8 vrd = vdd - 0.25 V (docs/notes/headroom.md)
XRA2 ra1 ra2 vss rppd w=4u l=20u $ Ra
XRA3 ra2 ra3 vss rppd w=4u l=20u $ Ra
XRA4 ra3 ra4 vss rppd w=4u l=20u $ Ra
XRA5 ra4 ra5 vss rppd w=4u l=20u $ Ra
XRA6 ra5 ra6 vss rppd w=4u l=20u $ Ra
XRA7 ra6 ra7 vss rppd w=4u l=20u $ Ra
XRA8 ra7 ra8 vss rppd w=4u l=20u $ Ra
XRA9 ra8 ra9 vss rppd w=4u l=20u $ Ra
XRA10 ra9 ra10 vss rppd w=4u l=20u $ Ra
XRA11 ra10 vtp vss rppd w=4u l=20u $ Ra
XRB1 vtp vt vss rppd w=4u l=20u $ Rb = Ru: vtp - vt = Vds0/2
XRB2 vt vtm vss rppd w=4u l=20u $ Rb = Ru: vt - vtm = Vds0/2
XCVT vt vdd cap_cmim w=36u l=36u $ ~2 pF: holds vt against the gates and wells it feeds

* A1: vref to I_v = vrd/Rv
XM1T1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XM1T2 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XRG1 nr nrg vss rppd w=2u l=6u $ gate resistor ~0.8 kOhm: the break for the loop probe of stb_ctrl (pole with the pair gate > 30 MHz)
XM1A d1a nrg t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ input pair: 400 um2 for offset (a 1 mV offset moves x by 0.6 %), weak inversion
XM1B d1b vrd t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ input pair (non-inverting side)
XM1C d1a d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ load mirror: 400 um2, low Vgs keeps the pair saturated at vin 0.03 V; twice the area puts its pole under the loop
XM1D d1b d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ load mirror
XM1E g1 d1b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ second stage: copy of the load at 2.5 uA, so d1b = d1a at balance (no systematic offset)
XM1L1 g1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 2.5 uA = half the tail
XC1A d1b z1 cap_cmim w=68.59u l=68.59u $ Miller 14 pF: UGF ~0.2 MHz, below the load-mirror pole (~0.8 MHz, 400 um2 loads); split in 2 for the kit's 5625 um2 MIM limit
XC1B d1b z1 cap_cmim w=68.59u l=68.59u $ Miller, unit 2 of 2
XRZ1 z1 g1 vss rppd w=1u l=200u $ nulling resistor ~52 kOhm: zero near the second-stage pole, PM 75-85 deg
XMR vtm g1 nr vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pass device, 16 uA, drain at vtm
XRV1 nr rv1 vss rppd w=4u l=20u $ Rv = 8 Ru: I_v as with a quarter and 6 Ru
XRV2 rv1 rv2 vss rppd w=4u l=20u $ Rv
XRV3 rv2 rv3 vss rppd w=4u l=20u $ Rv
XRV4 rv3 rv4 vss rppd w=4u l=20u $ Rv
XRV5 rv4 rv5 vss rppd w=4u l=20u $ Rv
XRV6 rv5 rv6 vss rppd w=4u l=20u $ Rv
XRV7 rv6 rv7 vss rppd w=4u l=20u $ Rv
XRV8 rv7 vss vss rppd w=4u l=20u $ Rv

* A2: vc to I_c = vcd/Rc, matched to A1
XM2T1 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XM2T2 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XRG2 nc ncg vss rppd w=2u l=6u $ gate resistor: the break for the loop probe
XM2A d2a ncg t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ input pair, as A1
XM2B d2b vcd t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ input pair (non-inverting side)
XM2C d2a d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ load mirror, as A1
XM2D d2b d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ load mirror
XM2E g2 d2b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ second stage: copy of the load at 2.5 uA, so d2b = d2a at balance (no systematic offset)
XM2L1 g2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 2.5 uA = half the tail
XC2A d2b z2 cap_cmim w=68.59u l=68.59u $ Miller 14 pF, as A1
XC2B d2b z2 cap_cmim w=68.59u l=68.59u $ Miller, unit 2 of 2
XRZ2 z2 g2 vss rppd w=1u l=200u $ nulling resistor ~52 kOhm, as A1
XMC b g2 nc vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pass device, I_c 3..29 uA, drain at B
XRC1 nc rc1 vss rppd w=4u l=20u $ Rc = 8 Ru
XRC2 rc1 rc2 vss rppd w=4u l=20u $ Rc
XRC3 rc2 rc3 vss rppd w=4u l=20u $ Rc
XRC4 rc3 rc4 vss rppd w=4u l=20u $ Rc
XRC5 rc4 rc5 vss rppd w=4u l=20u $ Rc
XRC6 rc5 rc6 vss rppd w=4u l=20u $ Rc
XRC7 rc6 rc7 vss rppd w=4u l=20u $ Rc
XRC8 rc7 vss vss rppd w=4u l=20u $ Rc

* replica: 5 unit cells from A to B, Vds0 = 2 Rb I_v, so x = (R2 Rv)/(2 Rb Rc) vc/vref
XMU1 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u $ unit U (replica 1 of 5; 5 units as R1 in cg_att)
XMU2 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u $ unit U (replica 2 of 5)
XMU3 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u $ unit U (replica 3 of 5)
XMU4 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u $ unit U (replica 4 of 5)
XMU5 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36u pd=36u $ unit U (replica 5 of 5)

* A3: buffer holding A at vtp
XM3T1 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (1 of 3), 7.5 uA in all
XM3T2 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (2 of 3)
XM3T3 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (3 of 3)
XRG3 a ag vss rppd w=2u l=6u $ gate resistor ~0.8 kOhm: the break for the loop probe
XM3A f3a ag t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u $ sensing pair: 2400 um2, sigma(dVth) 0.11 mV; W/L 1.5 keeps Vgs up for drain room; twice the area loads A and B with gates and costs 25 deg
XM3B f3b vtp t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u $ sensing pair
XRT3A vdd f3a vss rppd w=4u l=584u $ Rt ~38 kOhm top source: at 0.19 V headroom a resistor gives the lowest gm (I/V) and matches best
XRT3B vdd f3b vss rppd w=4u l=584u $ Rt
XM3C m3a vbc f3a vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode, 1.25 uA, 576 um2: its Vth error splits the fold current with Rt (0.07 dB at 256 um2, and 1024 um2 costs the replica loop 9 deg); long L keeps the fold nodes still
XM3D o3 vbc f3b vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode
XM3N m3a vbn e3a vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode (NMOS ro is low: needed for gain); 16/2 ng=2 in weak inversion, knee ~0.1 V, fits between e3a and m3a
XM3H o3 vbn e3b vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode
XM3E e3a m3a vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror at 1.25 uA, 576 um2: the W/L of 3/48 keeps m3a at 0.50-0.55 V for cascode room; a larger one puts the m3a pole under the loops
XM3F e3b m3a vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror, as XM3E
XM3X vss o3 vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ gate dummy (d = s = vss): the nA gate leakage of XM3E/F at ff_hot loads m3a; one dummy of the same unit gives o3 the same (two over-compensate: full channel at 0 V)
XMS a vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=32u pd=32u $ fixed part of A's source: 4 Pb fingers (4u/4u) = 10 uA, the standing current of XM3G (Vsd 0.23 V, at its knee: its current only sets XM3G's)
XMS2 a pd3 vdd vdd sg13_lv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ tracking part: 4 x XMPD ~ I_c (0.7..8 uA per 10u finger; Vsdsat 0.09-0.21 V < 0.23 V); L=2u for ro, it delivers 85-90 % of I_c
XMPD pd3 pd3 vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ diode for the I_c/4 copy, one XMS2 finger
XMCC pd3 g2 ncc vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ quarter copy of XMC (same gate g2, 1/4 W, 4 Rc): I_c/4 (costs 0.7-8 uA), so A3's sink carries 6-9 uA at every vc instead of 8-37 uA
XRCC1 ncc rcc1 vss rppd w=1u l=20u $ Rc' = 8 strips of 20 sq = 4 Rc
XRCC2 rcc1 rcc2 vss rppd w=1u l=20u $ Rc'
XRCC3 rcc2 rcc3 vss rppd w=1u l=20u $ Rc'
XRCC4 rcc3 rcc4 vss rppd w=1u l=20u $ Rc'
XRCC5 rcc4 rcc5 vss rppd w=1u l=20u $ Rc'
XRCC6 rcc5 rcc6 vss rppd w=1u l=20u $ Rc'
XRCC7 rcc6 rcc7 vss rppd w=1u l=20u $ Rc'
XRCC8 rcc7 vss vss rppd w=1u l=20u $ Rc'
XM3G a o3 vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second stage sinks XMS + XMS2 - I_c (6-9 uA): 2/4 at that current has the Vgs of the mirror level m3a (3/48 at 1.25 uA), so o3 sits within -50..+35 mV of m3a and the fold is balanced
XC3A a z3 cap_cmim w=71.55u l=71.55u $ Miller 38 pF from A to o3: XM3G's gm (~60 uS) puts the A pole near 1 MHz; buffer UGF 40-150 kHz, kept near the replica loop's and below the mirror pole; split in 5 for the MIM limit
XC3B a z3 cap_cmim w=71.55u l=71.55u $ Miller, unit 2 of 5
XC3C a z3 cap_cmim w=71.55u l=71.55u $ Miller, unit 3 of 5
XC3D a z3 cap_cmim w=71.55u l=71.55u $ Miller, unit 4 of 5
XC3E a z3 cap_cmim w=71.55u l=71.55u $ Miller, unit 5 of 5
XRZ3 z3 o3 vss rppd w=1u l=150u $ nulling resistor ~39 kOhm: LHP zero past the buffer UGF (100u and 200u+ lose margin at ss_cold)

* A4: replica loop, B against vtm, drives vg
XM4T1 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (1 of 3), 7.5 uA in all
XM4T2 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (2 of 3)
XM4T3 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (3 of 3)
XM4A f4a vtm t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u $ Vds-sensing pair: 2400 um2, sigma(dVth) 0.11 mV; W/L 1.5 keeps Vgs up for drain room; twice the area loads A and B with gates and costs 25 deg
XRG4 b bg vss rppd w=2u l=6u $ gate resistor: the break for the loop probe
XM4B f4b bg t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120u pd=120u $ Vds-sensing pair
XRT4A vdd f4a vss rppd w=4u l=584u $ Rt ~38 kOhm top source: at 0.19 V headroom a resistor gives the lowest gm (I/V) and matches best
XRT4B vdd f4b vss rppd w=4u l=584u $ Rt
XM4C m4a vbc f4a vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode, 1.25 uA, 576 um2: its Vth error splits the fold current with Rt (0.07 dB at 256 um2, and 1024 um2 costs the replica loop 9 deg); long L keeps the fold nodes still
XM4D o4 vbc f4b vdd sg13_lv_pmos w=24u l=24u ng=2 as=8.2p ad=8.2p ps=48u pd=48u $ PMOS cascode
XM4N m4a vbn e4a vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode (NMOS ro is low: needed for gain); 16/2 ng=2 as XM3N
XM4H o4 vbn e4b vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ NMOS cascode
XM4E e4a m4a vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror, as XM3E
XM4F e4b m4a vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror, as XM3E
XM4X vss o4 vss vss sg13_lv_nmos w=6u l=96u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ gate dummy, as XM3X
XM4G vg o4 vss vss sg13_lv_nmos w=2.9u l=4u as=0.99p ad=0.99p ps=6.48u pd=6.48u $ second stage, 10 uA: 2.9/4 has the Vgs of the mirror level m4a at 10 uA (o4 within -45..+40 mV of m4a); pulls vg to 0.2 V (in its knee below ~0.3 V at ss_hot)
XM4L1 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L2 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L3 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L4 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XC4A o4 z4 cap_cmim w=72.73u l=72.73u $ Miller 79 pF: vg carries ~10 pF of gates and XM4G's gm is ~70 uS; at 56 pF the 576 um2 mirror pole left the replica loop 55 deg at ss_cold, gsel 1; split in 10 for the MIM limit
XC4B o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 2 of 10
XC4C o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 3 of 10
XC4D o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 4 of 10
XC4E o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 5 of 10
XC4F o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 6 of 10
XC4G o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 7 of 10
XC4H o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 8 of 10
XC4I o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 9 of 10
XC4J o4 z4 cap_cmim w=72.73u l=72.73u $ Miller, unit 10 of 10
XRZ4 z4 vg vss rppd w=1u l=150u $ nulling resistor ~39 kOhm: zero near the vg pole

* wire estimates
Cw_vcd vcd vss 3f
Cw_vrd vrd vss 3f
Cw_nr nr vss 5f
Cw_nc nc vss 5f
Cw_a a vss 10f
Cw_b b vss 10f
Cw_vtp vtp vss 5f
Cw_vtm vtm vss 5f
Cw_g1 g1 vss 3f
Cw_g2 g2 vss 3f
Cw_o3 o3 vss 3f
Cw_o4 o4 vss 3f
Cw_f3a f3a vss 3f
Cw_f3b f3b vss 3f
Cw_f4a f4a vss 3f
Cw_f4b f4b vss 3f
Cw_m3a m3a vss 3f
Cw_m4a m4a vss 3f
Cw_vbp vbp vss 5f
Cw_vbc vbc vss 5f
Cw_vbn vbn vss 5f
.ends cg_ctrl
