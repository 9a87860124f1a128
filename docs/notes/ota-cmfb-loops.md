# The OTAs' own CMFB loops and the loop-gain measurement

## What was seen

`meas/stb.py` returned a margin of 180 deg whenever |T| at the lowest frequency was below 1,
and it judged only the first fall of |T| through 1. The CMFB loops of both cg_ota2
instances (att_cmfb in stb_att, tia_cmfb in stb_out) are such loops: the slow outer CM
loops, closed while they are measured, take their low frequencies, so |T| rises above 1
near 0.1 MHz and falls through it again at 2.5-4.4 MHz. Read at that crossing (CI run of
c69b8de, extracted core), att_cmfb had 1.1 deg at ss_cold, gsel 0 and at most 22.7 deg
anywhere, and tia_cmfb 21-47 deg. A CM current into vgp/vgn at ss_cold, gsel 0 met 33 kOhm
near 4.2 MHz. stability_att and stability_out read 65.1 and 57.2 deg.

## Why two CM loops act on vgp/vgn

Each OTA needs its own CMFB, because its first stage's gp/gn level sets the current of its
output sinks. That loop compares the outputs with vr through a 10u/1u pair, whose offset
would leave vgp/vgn some millivolts off vt. ip/in sit at vt by cg_vi's loop, and R1/R2
(350-560 Ohm in common mode) join them to vgp/vgn, so a few millivolts there drive about
10 uA of CM current into the OTA's sinks, which the copies hand to the TIA's summing nodes.
The outer loop (cg_cmamp with 320 um2 pairs) moves vr until vgp/vgn sit at vt within its
own 0.5 mV. Both loops stay, nested: the outer one crosses at 0.05-0.14 MHz, more than ten
times under the inner one, which it sees as a follower. The TIA's pair of loops does the same
for tp/tn. Note that ip/in and vgp/vgn are one CM node below about 100 MHz, so vi_cm acts on
that node too, and each of the three loops is measured with the other two closed.

## Cause

Measured with the outer loop and vi_cm opened (scratch AC, ss_cold, gsel 0, schematic), the
attenuator OTA's CMFB alone had a loop gain of 25,000, a pole near 300 Hz at gp, and a second
pole near 2.5 MHz, so it crossed at 4.1 MHz with 26 deg. The second pole is vbpc's: M10's
current moves npc across the replica strips (6 R, 50 kOhm), and Mpc follows it onto the
cascode gates, so vbpc's pole sits at 1/(2 pi C (6 R + 1/gm)) with C the gates of two
40u/2u cascodes.

## Fix

- In cg_ota_fs the cascodes are 20u/1u (W/L and Vdsat as before, a quarter of the gate
  area), and the replica carries twice the current through half the strips (3 R at 10 uA,
  Mb2 at 5 uA, the CMFB tail at 10 uA, Mpc at half a cascode's W/L), so npc keeps its level
  and vbpc's pole moves up about eight times. The supply row reads 1.061 mA at tt (was
  1.009, limit 1.2).
- cg_ota2 puts a 50 kOhm rhigh strip from cms to vcmref, as cg_drv already did, which halves
  the CMFB gain. Its loop then crosses at 1.8-3.3 MHz.
- With the attenuator's CMFB weaker between 1 and 3 MHz, vi_cm lost the load that had kept
  it stable and crossed near 2 MHz against cg_cmamp's own poles there (44 deg at ff_hot,
  gsel 1, schematic). cg_vi's XCcg is now 5 pF (58u x 58u, was 2.5 pF).
- cg_drv's Cc is 26u x 26u (was 24u). Read with both injections (below), drv_dm had 53.9 deg
  at ff_hot, gsel 1 on the old circuit, not the 63 that the voltage injection gave.

## What it cost

The bandwidth row, already short of its 10 MHz, fell from 6.35 to 5.12 MHz at ff_hot_lowv
(signoff sim bw, extracted). The TIA's DM loop crosses lower with the new cascodes, and with
more margin: tia_dm at ss_cold, gsel 0 read 54.4 deg with both injections on the old
circuit (schematic) and 65.2 now (extracted), so the old figure of 57.2 did not hold either.
Put back one at a time, the old TIA cascodes give 5.56 MHz and the driver's 24u Cc 5.49 MHz.
Noise at tt reads 34.9 nV/rtHz (was 34.7) and 44.4 at ff_hot_lowv (was 44.1).

## The measurement

The stb decks now take every loop from two AC runs, a voltage injection on the probes and a
current injection into their driven ends, and combine them as T = (Tv Ti - 1)/(Tv + Ti + 2)
(Middlebrook's double injection; `meas/stb_deck.py` writes the decks, and
`tests/test_stb_deck.py` runs the combination in ngspice on a loop whose driven end is not
high-impedance). The voltage injection alone is exact only where the driven input's
impedance is far above the driving node's. Above about 100 MHz the gates are not, and drv_dm
then read |T| rising back above 1 near 200 MHz, a false crossing. Near a crossing the same
error moved vi_cm's second crossing at tt, gsel 0 from 22.3 deg (both injections) to 44.8.
`meas/stb.py` judges every fall of |T| through 1 and prints the least margin and the number
of falls; stb_ctrl, which already used both injections, now writes its loop gains for it too,
and its sweep starts at 10 mHz, under its loops' dominant poles.

## Figures

Least margin over the loops of each bench, deg, extracted core (signoff sim of stb_att and
stb_out at the five corners and gsel 0 and 1, this revision):

| corner | gsel | att_dm | att_cmfb | att_cm | vi_cm | tia_dm | tia_cmfb | tia_cm | sum_cm | drv_dm | drv_cm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 89.5 | 69.1 | 79.9 | 81.1 | 65.3 | 80.2 | 82.2 | 90.3 | 76.4 | 84.6 |
| tt | 1 | 77.1 | 70.9 | 79.2 | 70.5 | 75.3 | 81.9 | 80.9 | 79.5 | 74.8 | 84.6 |
| ss_cold | 0 | 88.5 | 64.7 | 78.1 | 80.5 | 65.2 | 77.5 | 80.3 | 88.7 | 77.3 | 84.8 |
| ss_cold | 1 | 71.7 | 66.7 | 77.4 | 71.6 | 78.9 | 79.9 | 79.3 | 78.8 | 77.2 | 84.8 |
| ss_hot | 0 | 91.8 | 75.6 | 84.5 | 83.1 | 72.0 | 84.1 | 86.1 | 93.2 | 79.6 | 94.2 |
| ss_hot | 1 | 82.9 | 76.9 | 83.1 | 73.9 | 82.3 | 84.7 | 83.6 | 82.8 | 79.1 | 94.1 |
| ff_hot | 0 | 91.9 | 71.6 | 83.4 | 68.5 | 68.7 | 104.9 | 102.4 | 106.5 | 65.7 | 83.4 |
| ff_hot | 1 | 80.6 | 72.9 | 81.5 | 57.9 | 77.6 | 104.0 | 86.1 | 81.0 | 62.6 | 83.4 |
| ff_hot_lowv | 0 | 92.0 | 73.9 | 83.9 | 81.2 | 73.8 | 91.5 | 93.7 | 100.2 | 80.0 | 87.8 |
| ff_hot_lowv | 1 | 84.4 | 75.2 | 82.6 | 71.0 | 84.1 | 91.8 | 85.1 | 82.9 | 79.1 | 87.8 |

Every loop has one falling crossing. The CM impedance per node at vgp/vgn (1 A into each
with every loop closed, printed by stb_att as zpk_vg) peaks at 2.0-2.4 kOhm at 3.4-6.3 MHz
(2.36 kOhm at 5.6 MHz at ss_cold, gsel 0), against 33 kOhm at 4.2 MHz before. At ip/in
(zpk_ip) it peaks at 2.5-3.4 kOhm at 1.8-5.0 MHz and reads 2.0-3.4 kOhm at 2 MHz, which is
why the thd at gsel 0 needs more than these loops give.
