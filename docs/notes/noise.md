# Noise: 128 nV/rtHz at tt against 30 (attempts)

Runs: the noise bench at tt (schematic, .noise at 1 MHz, gsel 1), with its
contributions by device group from meas/noise.py.

**Attempt 1 (analysis and fix of the largest term).** First cut: 128 nV/rtHz.
Groups (input-referred): attenuator 97 (nearly all cg_ota2's first stage: the
fold PMOS sources, the CMFB halves, the 4u/2u pair), TIA OTA 64, driver OTA
43, cg_vi 24. Cause: a noise voltage en at the virtual grounds drives a
current 2 en/(R1 + R2) into the TIA, which against the signal current reads
as 2 en kS x/(1 - x), about 1.2 en at x = 0.163: the attenuator OTA's input
noise is the amplifier's input noise, and a folded stage with a 0.1 mS pair
under 20 uA PMOS sources has about 60 nV/rtHz. The plan's budget does not
list this term. Fix: the OTAs' pairs are 40u/1u in weak inversion (gm 0.27 mS
at the same 10 uA), Cc scaled with gm (attenuator 2.4 pF, TIA 3.6 pF, driver
0.34 pF), the outer CM loops slowed to keep their margin (25 pF).
Result: 66 nV/rtHz at tt (attenuator 47, TIA 27, cg_vi 24, driver 18).

**Attempt 2 (kS' lowered).** The review's gains put RS_eff in every term after
cg_vi: kS' = RS_eff/R2 was 4.06. RS became two Ru strips (was three), RF eleven units a
side (was nine) to hold K, and Rin and Rfb strips 4u x 60u (was 120u). Noise bench,
gsel 1, schematic, commit ac2fc7f, groups of meas/noise.py in nV/rtHz against the
revised budget:

| group | budget (tt) | tt | ff_hot_lowv |
|---|---|---|---|
| total | 20.0 | 53.3 | 74.1 |
| attenuator OTA | 6 | 33.2 | 48.1 |
| attenuator copies (summing-node currents) | 6 with trims and cancel | 8.5 | 9.3 |
| R1 and R2 cells | 11 | 14.5 | 18.0 |
| TIA OTA | 4 | 23.2 | 34.9 |
| driver OTA | 3 | 16.9 | 25.4 |
| cg_vi | 10 | 18.1 | 20.3 |
| RF | 7 | 12.2 | 15.2 |
| Rin | 5 | 9.2 | 11.6 |
| cancel strips | with copies | 6.6 | 8.3 |
| trim sinks | with copies | 4.0 | 5.0 |
| Rfb | 3 | 3.5 | 4.4 |

Result: 67.5 -> 53.3 nV/rtHz at tt, 92 -> 74.1 at ff_hot_lowv. The three OTAs' first
stages are still 45 of the 53 nV in power: the fold sources at 0.15 V of headroom and
the CMFB halves on the fold nodes, as the review found.

**Still open.** The next terms are the fold sources (their gm against the
pair's), the CMFB halves that draw from the fold nodes, and cg_vi's PMOS
sources and tails (24 nV: the headroom-limited sources of D5). Reaching 30
needs about 4x less noise power from each OTA, i.e. a pair of several mS and
degenerated fold sources, at a current the 1.2 mA supply row does not leave
(1.06 mA now). Attempts 2 and 3 are not made yet; the row stands in
signoff/pending with the best figure.
