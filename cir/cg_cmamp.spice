* cg_cmamp: common-mode amplifier for the cell level
.subckt cg_cmamp vdd vss a b ref out ib

* bias from ib
XMb0 ib ib vss vss sg13_lv_nmos w=32u l=8u ng=4 as=10.9p ad=10.9p ps=64u pd=64u $ diode for the 5 uA of ib: four 8u/8u units
XMsc vbpc ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit u (1.4 uA at tt, its Vds near the tails') into the cascode diode
XRcb1 vdd cb1 vss rppd w=2u l=356u $ Rcb = 1.5 Rt in three half-Rt strips: its drop at u equals the fold nodes' drop at 1.5 u
XRcb2 cb1 cb2 vss rppd w=2u l=356u $ Rcb
XRcb3 cb2 cb vss rppd w=2u l=356u $ Rcb
XMpc vbpc vbpc cb vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=6.8p ps=40u pd=40u $ two cascode units as diode at u: the cascodes' density at u/2

* tails and sensing pairs
XMta ta ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ tail, one unit (its error splits equally between fx and fy)
XMtb tb ib vss vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ tail, one unit
XMa1 fx a ta vss sg13_lv_nmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ sensing pair: 320 um2 per device, weak inversion
XMa2 fy ref ta vss sg13_lv_nmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ sensing pair
XMb1 fx b tb vss sg13_lv_nmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ sensing pair
XMb2 fy ref tb vss sg13_lv_nmos w=40u l=8u ng=4 as=13.6p ad=13.6p ps=80u pd=80u $ sensing pair

* resistor tops and PMOS cascodes
XRtx1 vdd rtx vss rppd w=2u l=356u $ Rt 93 kOhm in two strips: 0.2 V at 1.5 u, and a resistor matches best at this headroom
XRtx2 rtx fx vss rppd w=2u l=356u $ Rt
XRty1 vdd rty vss rppd w=2u l=356u $ Rt
XRty2 rty fy vss rppd w=2u l=356u $ Rt
XMcx xt vbpc fx vdd sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ PMOS cascode at u/2: a fold current set by ratios of units holds at every corner
XMcy out vbpc fy vdd sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ PMOS cascode

* NMOS mirror with a self-biased cascode, degenerated
XRsb xt x vss rppd w=1u l=500u $ 0.08 V at u/2 holds the mirror drains 0.13-0.19 V up: out works down to 0.25 V (cg_vi's tail gates)
XMnxc x xt nx vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ cascode, weak inversion for a low knee
XMnyc out xt ny vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32u pd=32u $ cascode
XMnx nx x sx vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror 4u/16u: small gates keep its pole clear of the loops; a Vgs of 0.23 V or more at ff_hot leaves the diode-side cascode its knee
XMny ny x sy vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror
XRdx sx vss vss rppd w=1u l=270u $ degeneration 0.045 V: halves the mirror's share of offset
XRdy sy vss vss rppd w=1u l=270u $ degeneration
.ends cg_cmamp
