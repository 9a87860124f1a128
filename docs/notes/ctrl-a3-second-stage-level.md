# ctrl: A3's PMOS pass gate could not sit at the level of A3's mirror

Failure (ctrl_x, schematic, tt, after the per-finger width fix of the kit models and
vt = vdd - 0.25 V): node A sat 0.6-0.9 mV above vtp, replica Vds 1.1-1.7 % off,
x_err_pct 3.9 % (ss_cold 2.8, ss_hot 4.0, ff_hot 13.8 %). Cause: A3's second stage
was the PMOS pass XMP, whose gate sits at vdd - Vsg (0.73 V at tt, 0.6-0.8 V over
corners and vdd) while the wide-swing mirror it is compared with sits at one NMOS Vgs
(m3a 0.40 V). The 0.33 V difference reached the bottom mirror drains through the
NMOS cascode (e3b 9.5 mV above e3a) and became an input offset at a stage-1 gain of
a few hundred. No PMOS gate tied to vdd can follow an NMOS gate level over vdd.

Fix: node A is sourced from vdd (XMS, fixed 10 uA, plus XMS2, a PMOS copy of I_c made
by a quarter copy XMCC of A2's pass device on 4 Rc) and A3 drives an NMOS sink XM3G
(2/4) whose Vgs at its 6-9 uA equals the mirror level. A first cut without the I_c copy (fixed
40-44 uA source, sink 8-37 uA) swung o3 by ~120 mV about m3a: A offset +0.13..-0.17 mV
at tt, and 33 mV at ss_hot in the variant whose sink device was too small for 41 uA.
With the copy o3 stays within -50..+35 mV of m3a. A4's second stage XM4G was resized the same way (2.9/4 at 10 uA, o4 at m4a)
instead of sitting 68 mV below m4a to cancel A3's error.
Result (ctrl_x, vc 0.15-0.85, systematic): A - vtp 0.030 mV tt, 0.040 ss_cold,
0.095 ss_hot, 0.133 ff_hot, 0.032 crossing; B - vtm 0.005, 0.029, 0.095, 0.082,
0.029 mV; replica Vds within 0.07, 0.16, 0.26, 0.45, 0.13 %. Supply 119.7 uA at tt.
Still open: A at ff_hot (0.133 mV at vc 0.85, where XMS2 delivers 85 % of I_c and the
sink falls to 6.9 uA; a closer copy, e.g. XMS2 at XMPD's Vsd, would centre it).
Run: signoff sim ctrl_x at tt, ss_cold, ss_hot, ff_hot; the crossing ss/-40 C/1.08 V/
res bcs from a scratch corner; operating points by ngspice with the same decks.
