* cg_ctrl: replica-servoed control generator of cusp-gain (IHP SG13G2, sg13_lv)
* x = R2/R1 = vc/(2 vref) from ratios only:
*   I_v = (vref/4)/Rv sets Vds0 = vtp - vtm = 2 Rb I_v across the replica,
*   I_c = (vc/4)/Rc is forced through the replica by A4 driving vg,
*   so g_rep = I_c/Vds0 and x = R2 g_rep = (R2 Rv)/(2 Rb Rc) vc/vref = vc/(2 vref)
*   with R2 = Rb = Ru and Rv = Rc = 6 Ru.
* Ports: vdd vss vc vref vg vt ib
*   vc, vref : control and reference voltages (each sees a 1 MOhm rhigh divider)
*   vg       : triode gate line of the unit cells (33 units in all, 5 of them here)
*   vt       : cell level, vdd - 9/6 vref/4 ~ vdd - 0.19 V; gates and n-wells elsewhere
*   ib       : 5 uA DC sourced in by cg_bias (sunk by the diode XMB0A/B)
* Shared units: U = sg13_lv_pmos w=18u l=3u (gate vg, well vt); Ru = rppd w=4u l=20u.
* Amplifiers: A1, A2 PMOS-input two-stage Miller (inputs near vss, D3), second stage
*   a copy of the load device so the first stage is balanced (no systematic offset);
*   A3, A4 NMOS-input folded cascode (inputs at vdd - 0.17..0.21 V, where a PMOS-mirror
*   load has no room): resistor top sources Rt, long-L PMOS cascodes, wide-swing
*   cascoded NMOS mirror (NMOS ro is low in this kit even at long L). A4 has an NMOS
*   common-source second stage so vg swings low; A3's second stage is the pass XMP.
* Loop breaks: XRG1..4 are series gate resistors (~0.9 kOhm) at the four feedback inputs;
*   stb_ctrl injects across them (Tian). Current at tt ~118 uA including ib's 5 uA.
* Simulated (schematic): ctrl_x and stb_ctrl at tt, ss_cold, ss_hot, ff_hot and the
*   crossing ss/-40 C/1.08 V/res bcs. Not yet run: mismatch (sigma(Vos) are hand
*   estimates in docs/notes), layout.
.subckt cg_ctrl vdd vss vc vref vg vt ib

* ---------------- bias from ib ----------------
* Nb unit: nmos w=2u l=4u at 2.5 uA (long L for ro and matching; Vdsat ~0.1 V)
XMB0A ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for ib, half of 5 uA
XMB0B ib ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for ib, other half
XMB1A vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA into the PMOS bias diode
XMB1B vbp ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA into the PMOS bias diode
* Pb unit: pmos w=4u l=4u at 2.5 uA (long L; Vsdsat ~0.1 V, fits under the A1/A2 tails)
XMPB0A vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode, 2.5 uA
XMPB0B vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS bias diode, 2.5 uA
* A3/A4 folded-cascode biases (each a replica of the branch it biases):
* vbc: fold nodes at vdd - 2.5 uA * Rcb ~ vdd - 0.19 V (cascode diodes at the cascodes' density),
* so each Rt (= Rcb/2, same strip) carries 5 uA: 3.75 uA pair half + 1.25 uA fold
XRCB vdd cb vss rppd w=1u l=292u $ ~76 kOhm: 0.19 V at 2.5 uA, tracks Rd
XMCB1 vbc vbc cb vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode unit as diode, 1.25 uA
XMCB2 vbc vbc cb vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode unit as diode, 1.25 uA
XMB2A vbc ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.5 uA sink of the vbc branch
* vbn: NMOS cascode gate, bottom mirror drains at 2.5 uA * Rnb ~ 0.25 V
XMPB1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Pb, 2.5 uA into the vbn branch
XMNB1 vbn vbn nb vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode unit as diode, 1.25 uA
XMNB2 vbn vbn nb vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode unit as diode, 1.25 uA
XRNB nb vss vss rppd w=1u l=308u $ ~80 kOhm: 0.2 V at 2.5 uA, room for the strong-inversion bottom mirror

* ---------------- dividers /4 (D3): rhigh 250 kOhm strips, 1 MOhm per divider ----------------
XRDC1 vc dc1 vss rhigh w=1u l=169u $ 250 kOhm strip (top 1 of 3), matched to the vref divider
XRDC2 dc1 dc2 vss rhigh w=1u l=169u $ 250 kOhm strip (top 2 of 3)
XRDC3 dc2 vc4 vss rhigh w=1u l=169u $ 250 kOhm strip (top 3 of 3)
XRDC4 vc4 vss vss rhigh w=1u l=169u $ 250 kOhm strip (bottom): vc4 = vc/4
XRDR1 vref dr1 vss rhigh w=1u l=169u $ 250 kOhm strip (top 1 of 3)
XRDR2 dr1 dr2 vss rhigh w=1u l=169u $ 250 kOhm strip (top 2 of 3)
XRDR3 dr2 vr4 vss rhigh w=1u l=169u $ 250 kOhm strip (top 3 of 3)
XRDR4 vr4 vss vss rhigh w=1u l=169u $ 250 kOhm strip (bottom): vr4 = vref/4

* ---------------- level string: vdd - Ra - vtp - Rb - vt - Rb - vtm - Mr ----------------
XRA1 vdd ra1 vss rppd w=4u l=20u $ Ra = 11 Ru: drop 11/6 vr4 = 0.229 V, so vt = vdd - 12/6 vr4 = vdd - 0.25 V (docs/notes/headroom.md)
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

* ---------------- A1: vref V-to-I, I_v = vr4/Rv ----------------
XM1T1 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XM1T2 t1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XRG1 nr nrg vss rppd w=2u l=6u $ gate resistor ~0.9 kOhm: the break for the loop probe of stb_ctrl (pole with the pair gate > 30 MHz)
XM1A d1a nrg t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ input pair: 400 um2 for offset, weak inversion
XM1B d1b vr4 t1 t1 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ input pair (non-inverting side)
XM1C d1a d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ load mirror: 400 um2, low Vgs keeps the pair saturated at vin 0.04 V
XM1D d1b d1a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ load mirror
XM1E g1 d1b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ second stage: copy of the load at 2.5 uA, so d1b = d1a at balance (no systematic offset)
XM1L1 g1 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 2.5 uA = half the tail
XC1 d1b z1 cap_cmim w=97u l=97u $ Miller 14 pF: UGF ~0.2 MHz, below the load-mirror pole (~0.8 MHz, 400 um2 loads)
XRZ1 z1 g1 vss rppd w=1u l=200u $ nulling resistor ~52 kOhm: zero near the second-stage pole, PM 75-85 deg
XMR vtm g1 nr vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pass device, 16 uA, drain at vtm
XRV1 nr rv1 vss rppd w=4u l=20u $ Rv = 6 Ru
XRV2 rv1 rv2 vss rppd w=4u l=20u $ Rv
XRV3 rv2 rv3 vss rppd w=4u l=20u $ Rv
XRV4 rv3 rv4 vss rppd w=4u l=20u $ Rv
XRV5 rv4 rv5 vss rppd w=4u l=20u $ Rv
XRV6 rv5 vss vss rppd w=4u l=20u $ Rv

* ---------------- A2: vc V-to-I, I_c = vc4/Rc (matched to A1) ----------------
XM2T1 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XM2T2 t2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail Pb, 2.5 uA
XRG2 nc ncg vss rppd w=2u l=6u $ gate resistor: the break for the loop probe
XM2A d2a ncg t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ input pair, as A1
XM2B d2b vc4 t2 t2 sg13_lv_pmos w=40u l=10u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ input pair (non-inverting side)
XM2C d2a d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ load mirror, as A1
XM2D d2b d2a vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ load mirror
XM2E g2 d2b vss vss sg13_lv_nmos w=20u l=20u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ second stage: copy of the load at 2.5 uA, so d2b = d2a at balance (no systematic offset)
XM2L1 g2 vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 2.5 uA = half the tail
XC2 d2b z2 cap_cmim w=97u l=97u $ Miller 14 pF, as A1
XRZ2 z2 g2 vss rppd w=1u l=200u $ nulling resistor ~52 kOhm, as A1
XMC b g2 nc vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pass device, I_c 3..29 uA, drain at B
XRC1 nc rc1 vss rppd w=4u l=20u $ Rc = 6 Ru
XRC2 rc1 rc2 vss rppd w=4u l=20u $ Rc
XRC3 rc2 rc3 vss rppd w=4u l=20u $ Rc
XRC4 rc3 rc4 vss rppd w=4u l=20u $ Rc
XRC5 rc4 rc5 vss rppd w=4u l=20u $ Rc
XRC6 rc5 vss vss rppd w=4u l=20u $ Rc

* ---------------- replica: 4 unit cells from A to B ----------------
XMU1 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ unit U (replica 1 of 5)
XMU2 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ unit U (replica 2 of 5)
XMU3 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ unit U (replica 3 of 5)
XMU4 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ unit U (replica 4 of 5)
XMU5 a vg b vt sg13_lv_pmos w=18u l=3u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ unit U (replica 5 of 5)

* ---------------- A3: buffer holding A at vtp ----------------
XM3T1 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (1 of 3), 7.5 uA in all
XM3T2 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (2 of 3)
XM3T3 t3 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (3 of 3)
XRG3 a ag vss rppd w=2u l=6u $ gate resistor: the break for the loop probe
XM3A f3a ag t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ sensing pair: 2400 um2, sigma(dVth) 0.11 mV; W/L 1.5 keeps Vgs up for drain room
XM3B f3b vtp t3 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ sensing pair
XRT3A vdd f3a vss rppd w=2u l=292u $ Rt ~38 kOhm top source: at 0.19 V headroom a resistor gives the lowest gm (I/V) and matches best
XRT3B vdd f3b vss rppd w=2u l=292u $ Rt
XM3C m3a vbc f3a vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode, 1.25 uA; long L: gm*ro ~1000, PMOS ro is the good one here keeps the fold nodes still
XM3D o3 vbc f3b vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode
XM3N m3a vbn e3a vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode (NMOS ro is low: needed for gain)
XM3H o3 vbn e3b vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode
XM3E e3a m3a vss vss sg13_lv_nmos w=6u l=48u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror: 288 um2, strong inversion (low gm)
XM3F e3b m3a vss vss sg13_lv_nmos w=6u l=48u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror: 288 um2, strong inversion (low gm)
XMP a o3 vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ pass into A, 13..40 uA at Vsd 0.23 V (Vsg near 0.5 V keeps A3's PMOS cascode saturated)
XC3 a z3 cap_cmim w=115u l=115u $ Miller 20 pF from A to the pass gate: UGF 0.1-0.5 MHz, below the mirror and fold poles
XRZ3 z3 o3 vss rppd w=1u l=150u $ nulling resistor ~39 kOhm
XMBL1 a ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed Nb (1 of 4): 10 uA keeps gm of XMP up
XMBL2 a ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed Nb (2 of 4)
XMBL3 a ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed Nb (3 of 4)
XMBL4 a ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bleed Nb (4 of 4)

* ---------------- A4: replica loop, senses B against vtm, drives vg ----------------
XM4T1 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (1 of 3), 7.5 uA in all
XM4T2 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (2 of 3)
XM4T3 t4 ib vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail Nb (3 of 3)
XM4A f4a vtm t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ Vds-sensing pair: 2400 um2, sigma(dVth) 0.11 mV; W/L 1.5 keeps Vgs up for drain room
XRG4 b bg vss rppd w=2u l=6u $ gate resistor: the break for the loop probe
XM4B f4b bg t4 vss sg13_lv_nmos w=60u l=40u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ Vds-sensing pair
XRT4A vdd f4a vss rppd w=2u l=292u $ Rt ~38 kOhm top source: at 0.19 V headroom a resistor gives the lowest gm (I/V) and matches best
XRT4B vdd f4b vss rppd w=2u l=292u $ Rt
XM4C m4a vbc f4a vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode, 1.25 uA; long L: gm*ro ~1000, PMOS ro is the good one here keeps the fold nodes still
XM4D o4 vbc f4b vdd sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ PMOS cascode
XM4N m4a vbn e4a vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode (NMOS ro is low: needed for gain)
XM4H o4 vbn e4b vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS cascode
XM4E e4a m4a vss vss sg13_lv_nmos w=6u l=48u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror: 288 um2, strong inversion (low gm)
XM4F e4b m4a vss vss sg13_lv_nmos w=6u l=48u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ bottom mirror: 288 um2, strong inversion (low gm)
XM4G vg o4 vss vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ second stage, 10 uA; W sets o4 a little below m4a so that A4's systematic offset tracks A3's (cancels in Vds at tt, ss); pulls vg to 0.1 V
XM4L1 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L2 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L3 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XM4L4 vg vbp vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second-stage load Pb, 10 uA in all
XC4 o4 z4 cap_cmim w=115u l=115u $ Miller 20 pF: vg carries ~10 pF of gates; replica-loop UGF 15-300 kHz over gsel and corners
XRZ4 z4 vg vss rppd w=1u l=150u $ nulling resistor ~39 kOhm: zero near the vg pole
.ends cg_ctrl
