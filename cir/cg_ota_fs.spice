* cg_ota_fs: the OTAs' first stage, a folded NMOS pair at rppd tops into PMOS cascodes
.subckt cg_ota_fs vdd vss inp inn f1 f2 gp gn cms vcmref ib wc=20u ngc=2 lc=1u lpc=1u

* bias diode
* Every NMOS mirror below is the 8u/8u unit with 30 kOhm of rppd (1u x 115u, 0.15 V at
* 5 uA) under it, or a whole multiple of both, so the ratios hold with the degeneration.
XMb0 ib ib nb0 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRb0 nb0 vss vss rppd w=1u l=115u

* tail 40 uA
* Eight units in one device (ng=8) over 8u x 115u: the pair sits at 0.5-0.7 V, so the
* tail keeps 0.15 V of degeneration and still 0.2 V of Vds at ss_cold.
XM5 tail ib nt vss sg13_lv_nmos w=64u l=8u ng=8 as=21.8p ad=21.8p ps=130u pd=130u
XRt nt vss vss rppd w=8u l=115u

* input pair, 20 uA a side
* 160u/0.5u (16 fingers): W/L 320 puts 20 uA in weak inversion, near the gm/I limit,
* and 80 um2 keeps the flicker corner under 1 MHz and sigma(Vos) near 0.45 mV
* (80u/0.5u gave 10.1 nV against 9.4 on ota_en at tt).
XM1 f1 inp tail vss sg13_lv_nmos w=160u l=0.5u ng=16 as=54.4p ad=54.4p ps=320u pd=320u
XM2 f2 inn tail vss sg13_lv_nmos w=160u l=0.5u ng=16 as=54.4p ad=54.4p ps=320u pd=320u

* fold tops, 30 uA each
* A resistor top at 0.25 V of headroom has the noise 4kT I/0.25 V, a PMOS source there
* 1.85 x 4kT gm with gm/I near 20: about five times more. 32 squares of rppd (8.3 kOhm)
* carry the pair's 20 uA and the fold's 10 uA, so f1 = vdd - 0.25 V (0.28 V at ss_cold).
XR3 vdd f1 vss rppd w=2u l=64u
XR4 vdd f2 vss rppd w=2u l=64u

* PMOS cascodes, 10 uA each, wc/lc in ngc fingers
* The fold node is only R, so the cascode's own noise reaches gp as 1/(1 + gm R): 10 uA
* rather than 5 gives gm R near 1.3 (10.6 -> 10.1 nV). W/L 20 keeps Vdsat near 0.14 V
* for cg_ota2, whose gp sits within 0.2 V of f1 at ss_hot (W/L 10 left the cascode in
* triode there: loop gain 5, stb_att, ss_hot). L = 1u rather than 2u: the gates on vbpc
* make the CMFB loop's second pole, and 40u/2u put it near 3 MHz (att_cmfb 16 deg at
* ss_cold, docs/notes/ota-cmfb-loops.md). cg_drv's gp has no load cascode under it and
* sits lower, and its 20u/2u keeps their Vsd within 0.15 V at ss_cold.
XM3c gp vbpc f1 vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} as={0.34u*wc} ad={0.34u*wc} ps={2*wc} pd={2*wc}
XM4c gn vbpc f2 vdd sg13_lv_pmos w={wc} l={lc} ng={ngc} as={0.34u*wc} ad={0.34u*wc} ps={2*wc} pd={2*wc}

* cascode gate replica and CMFB
* The replica node npc copies a fold node: three top strips in series (3 R) carry 10 uA,
* 5 uA of the replica sink Mb2 and 5 uA of the CMFB half M10, so npc = vdd - 30 uA R.
* Mpc is half a cascode's W/L at half its current (lpc = lc for cg_ota2, 2u for cg_drv),
* so vbpc puts the cascodes at 10 uA when the CMFB is balanced. The CMFB moves vbpc,
* which is common to both cascodes: its noise and the replica's reach the outputs as
* common mode only. vbpc's pole sits at 1/(2 pi C (3 R + 1/gm)) with C the cascode gates:
* the former 6 R at 5 uA had it twice as low.
XRpc1 vdd npc1 vss rppd w=2u l=64u
XRpc2 npc1 npc2 vss rppd w=2u l=64u
XRpc3 npc2 npc vss rppd w=2u l=64u
XMpc vbpc vbpc npc vdd sg13_lv_pmos w=10u l={lpc} as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMb2 vbpc ib nb2 vss sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRb2 nb2 vss vss rppd w=1u l=115u

* CMFB pair, tail 10 uA (two units)
* Output CM high (cms up) -> M10 draws more from npc -> vbpc falls -> the cascodes pass
* more -> gp/gn rise -> the output stage's sinks draw more -> the outputs fall. M11
* returns to vdd.
XM12 ctail ib nct vss sg13_lv_nmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=32u pd=32u
XRct nct vss vss rppd w=2u l=115u
XM10 npc cms ctail vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
XM11 vdd vcmref ctail vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40u pd=40u
.ends cg_ota_fs
