* cg_bias: bias reference of cusp-gain, eight 5 uA PMOS outputs
.subckt cg_bias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8

* ---- core: beta multiplier --------------------------------------------------
* MN1 : unit 4u/4u (16 um2, sigma Vth about 1 mV) at 1.75 uA; diode, sets vgn = 0.29 V
XMN1 vgn vgn vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MN2a-d : K = 4 units, separate instances (independent mismatch, common-centroid with MN1)
XMN2a vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2b vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2c vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2d vpb vgn ns vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* R1 : rppd 160 squares (about 41.6 kOhm typ): dVgs of about 73 mV sets 1.75 uA a branch
XR1 ns vss vss rppd w=1u l=160u
* MP1, MP2 : 4u/4u, long L so that the unequal Vsd of the two branches (vdd - vgn against
* Vsg) moves the ratio little (supply sensitivity about 1.4 % per 100 mV at the output)
XMP1 vgn vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 vpb vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CP : 1 pF cap_cmim vdd to vpb: holds the core PMOS Vsg against supply ripple (output
* ripple at 1 MHz 24 -> 17 %/V at tt); it also holds the core off on a ramp, which is
* what the start-up below is for (without MSK the core stays off at ss_cold)
XCP vdd vpb cap_cmim w=26u l=26u

* ---- start-up -----------------------------------------------------------------
* MS1a-c : three 0.15u/20u PMOS in series (L = 60 um): weak pull-up of s; gates on vgn so
* they conduct fully while the core is off and less once vgn is up: 17-72 nA running
XMS1a s1 vgn vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1b s2 vgn s1 vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1c s vgn s2 vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MS2 : 4u/0.5u, strong against the pull-up: s < 1 mV once vgn is at its running level
* (a switch, not a mirror: short L is fine)
XMS2 s vgn vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MSK : 1u/1u kick from vpb into vgn; running it sits at Vgs = -vgn (leakage below 10 pA)
XMSK vpb s vgn vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- CTAT loop: I_c = Vgs(M7) / RC ---------------------------------------------
* MPB : copy of MP1 (1.75 uA) biasing M7
XMPB nb vpb vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* M7 : 4u/2u at 1.75 uA: Vgs = 0.26 V tt (0.32 ss_cold, 0.21 ff_hot); the CTAT voltage
XM7 nb na vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* M8 : 10u/1u follower, wide for a low Vgs so nb stays below vdd - Vdsat(MPB) at ss_cold
* (nb 0.68 V at 1.08 V); drain on the sum node vbp
XM8 vbp nb na vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* RC : rppd 800 squares (about 208 kOhm typ): I_c = 0.26 V / 208 k, about 1.25 uA at tt,
* half of the output reference (2.5 uA). 452 squares (2.2 uA, 87 %) gave 5.17 uA at
* ss_cold and 3.68 at ff_hot_lowv: the OTAs' weak-inversion gm (I/T) then spread 2.2 x
* and no compensation held both the margin at ss_cold and the bandwidth at ff_hot_lowv
XRC na vss vss rppd w=1u l=800u

* ---- PTAT share into the sum node ------------------------------------------------
* MNP : 2.9u/4u copy of MN1 (0.72 x): about 1.25 uA at tt, half of the reference. The
* PTAT half lowers the cold corner and raises the hot ones, so gm = I/(n kT/q) of the
* OTAs' pairs spreads 1.45 x over the corners instead of 2.2 x (docs/notes/bias-ptat-spread.md)
XMNP vbp vgn vss vss sg13_lv_nmos w=2.9u l=4u as=0.99p ad=0.99p ps=6.48u pd=6.48u

* ---- cascode bias ----------------------------------------------------------------
* MNC : half of MN1 (0.875 uA) into the cascode bias diode
XMNC vpc vgn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPCB : 1u/5u diode at 0.875 uA, the density of a 2u/5u at 1.75 uA: vpc puts the mirror
* devices at Vsd 0.11 V (ss_cold) to 0.29 V (ff_hot), leaving the cascodes saturated up to
* a 0.75 V pin at 1.08 V
XMPCB vpc vpc vdd vdd sg13_lv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- output mirror: reference and 8 outputs, low-voltage cascode ------------------
* MPR : reference, half an output (1:2, 2.5 uA): 5u/2u at the outputs' density, Vsg 0.49 V
* tt; 10 um2 -> sigma(Vth) 0.7 mV, a shift common to all eight outputs
XMPR xr vbp vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MPRC : reference cascode 5u/1u; its drain is the sum node and the mirror gate
XMPRC vbp vpc xr vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* CF : 1 pF cap_cmim vdd to vbp: the mirror gate follows the supply, so output ripple
* from the supply stays near the low-frequency value to about 1 MHz (see psrr figures)
XCF vdd vbp cap_cmim w=26u l=26u
* MO1-8 : output mirror devices, twice MPR (separate instances, independent mismatch)
* MC1-8 : output cascodes, same as MPRC (L = 1u, output resistance and compliance)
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

* ---- estimated wire loads (not drawn; metal at about 0.1 fF/um plus fringe) ---------
* Cw_vbp, Cw_vpc : gate buses along the row of 9 mirror/cascode pairs, about 150 um each
Cw_vbp vbp vss 20f
Cw_vpc vpc vss 20f
* Cw_vgn : core gate line to MN2a-d, MNP, MNC, MS2, about 80 um
Cw_vgn vgn vss 10f
* Cw_ib1-8 : each output's run to the block edge, about 100 um
Cw_ib1 ib1 vss 10f
Cw_ib2 ib2 vss 10f
Cw_ib3 ib3 vss 10f
Cw_ib4 ib4 vss 10f
Cw_ib5 ib5 vss 10f
Cw_ib6 ib6 vss 10f
Cw_ib7 ib7 vss 10f
Cw_ib8 ib8 vss 10f
.ends cg_bias
