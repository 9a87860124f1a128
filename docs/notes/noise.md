# Noise: 128 nV/rtHz at tt against 30 (three attempts)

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

**Attempt 3 (quiet first stage, cg_ota2 and cg_drv).** The OTAs' fold tops are rppd
strips (no PMOS source in the 0.25 V above the fold nodes), the CMFB moves the shared
cascode gate from a replica of a fold node instead of drawing from the fold nodes, the
pair is 160u/0.5u at 20 uA a side, and the tail, loads and mirrors are degenerated
(ota-first-stage.md). The attenuator's OTA reads en = 8.9 nV/rtHz at tt on its own
bench (ota_en; 13.5 at ff_hot_lowv) against the 7 of the budget. Noise bench, gsel 1,
schematic, the sign-off run of this attempt (the run named in the datasheet), groups of
meas/noise.py in nV/rtHz:

| group | budget (tt) | tt | ff_hot_lowv |
|---|---|---|---|
| total | 20.0 | 34.7 | 44.1 |
| attenuator OTA | 6 | 17.1 | 22.8 |
| attenuator copies | 6 with trims and cancel | 5.1 | 5.9 |
| R1 and R2 cells | 11 | 14.7 | 17.6 |
| TIA OTA | 4 | 10.6 | 15.0 |
| driver OTA | 3 | 8.1 | 11.7 |
| cg_vi | 10 | 14.7 | 17.2 |
| RF | 7 | 11.6 | 14.3 |
| Rin | 5 | 8.8 | 10.9 |
| cancel strips | with copies | 6.4 | 7.8 |
| trim sinks | with copies | 3.7 | 4.3 |
| Rfb | 3 | 3.3 | 4.2 |

Result: 53.3 -> 34.7 nV/rtHz at tt, 74.1 -> 44.1 at ff_hot_lowv; 29.8 at ss_cold, the
only corner under 30. Supply 1.009 mA at tt.

**Where the floor is.** The OTAs are no longer the whole story: the passive terms (R1
and R2 cells 14.7, RF 11.6, Rin 8.8, cancel strips 6.4 at tt) alone sum to 21.6 nV in
power, above the 20 designed, and cg_vi adds 14.7. Every term after cg_vi is referred
to the input through RS_eff, so it scales with kS' = 2.72; kS' cannot go lower, since
cg_vi's tops reach their knee at the crest at ss_hot (vi-tops-headroom.md) and the
R1 cells' HD3 at gsel 0 already misses at kS' = 2.72 (thd-gsel0.md). At the least bias
(ff_hot_lowv) every active term rises as 1/sqrt(gm). With this topology at 1.2 mA the
floor is near 30 nV at tt and 38-40 at ff_hot_lowv (the OTAs at half their present
power, which needs about twice their current: some 0.2 mA more than the row allows).
30 nV at every corner would take both a lower kS' (cg_vi's tops at more headroom, that
is a supply above 1.08 V or PMOS-free tops) and the OTAs at about four times their
present gm. The row stands in signoff/pending with its best figure.
