# cg_vi: the ip/in CM loop had no phase margin

**Seen.** stb_att at tt (schematic, whole circuit): the vi_cm loop gain was
about 310 flat up to 100 kHz, swung through a resonance near 200 kHz (where
the attenuator's slow outer CM loop acts on the same nodes through R1/R2) and
crossed unity near 55 MHz at about -180 deg.

**Cause.** The CM amplifier's output (cascoded, a few MOhm) drove only the tail
gates (about 0.6 pF), so the loop's dominant pole sat above 1 MHz and the
crossover met the ip/in node pole.

**Fix.** 5 pF of cap_cmim on the tail gates makes the CM amplifier's output the
dominant pole (crossover near 10 MHz). Also, meas/stb.py took the phase at the
crossover along an unwrapped path that a resonance could push by 360 deg; it
now interpolates between the two bracketing points and reads the phase in
(-270, +90] deg (test_stb: a three-pole loop past -180, a resonance below the
crossover).

## Second failure: the centre-tapped tail (schematic, stb_att)

**Seen.** With one undegenerated tail at the centre tap of RS and the first cut's 1 pF on
its gate, the vi_cm loop crossed at 27-38 MHz with 33-44 deg at ss_cold and tt.

**Cause.** The single tail has twice the transconductance of the degenerated split tails,
so the crossover moved up onto the ip/in node pole.

**Fix.** 2.5 pF (41u x 41u). The trade is with thd at gsel 0, ss_cold, where a faster loop
holds the ip/in CM better against the cells' second harmonic:

| Ccg | vi_cm PM ss_cold (lesser of gsel 0 and 1) | PM ss, -40 C, res/cap bcs | thd gsel 0, ss_cold |
|---|---|---|---|
| 1 pF | 33 deg | - | -44.7 dBc |
| 1.5 pF | 47 deg | 38 deg | -44.2 dBc |
| 2 pF | 62 deg | 49 deg | -43.6 dBc |
| 2.5 pF | 77 deg | 59 deg | -43.0 dBc |
| 3 pF | 91 deg | 71 deg | -42.3 dBc |

A zero (1 pF with 3.9 kOhm of rppd in series) raised the crossover to 44-57 MHz and left
35-55 deg, so the plain capacitor stays. With 2.5 pF the loop has 77-115 deg at tt, ss_hot,
ss_cold and ff_hot_lowv.
