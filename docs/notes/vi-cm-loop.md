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
