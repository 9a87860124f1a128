# THD at gsel 0: the R1 cells' third harmonic (row missed: -33.4 dBc at ss_cold)

**Seen.** The sign-off run of this circuit (the run named in the datasheet, schematic)
reads THD at gsel 0 of -33.4 dBc at ss_cold, -37.7 at ff_hot, -38.5 at tt and -39.0 at
ss_hot (limit -40); gsel 0.5 and 1 meet the row at every corner. `make hd3-sweeps`
(docs/runs/hd3-sweeps.md) places it: at tt, gsel 0, scale 1 the third harmonic is
-57 dBc at ip/in and -38.7 dBc in the attenuator's output current, so cg_att makes it.

**Cause.** At gsel 0 (x = 0.837) the attenuator passes only (1 - x)/(1 + x) = 0.089 of
the current, so the R1 cells' own nonlinearity, relative to the whole current i, reads
21 dB higher relative to the output. Lowering kS' from 4.06 to 2.72 (noise attempt 2)
made i, and so the swing across the cells, 1.5 times larger: the cells' HD3 rose by about
7 dB. It is worst at ss_cold, where the PMOS threshold is highest and the cells run at
the least overdrive for the same resistance.

**Attempts (each a scratch copy, `signoff sim`, schematic).**

1. The attenuator OTA's loop gain: its Cc 32u -> 20u (more loop gain at 1 MHz) left HD3
   at tt, gsel 0 at -38.7 dBc (hd3 bench): the virtual grounds are not the cause. The
   same case at ss_cold did not finish in the bench's 30 minutes.
2. The copies' and sinks' L 1u -> 2u: -39.5 dBc at tt, gsel 0 (hd3 bench): not the cause.
3. RS 2 Ru -> 2.5 Ru (kS' about 3.2): THD at gsel 0 -41.3 (tt), -41.9 (ss_hot), -40.8
   (ff_hot), -45.7 (ff_hot_lowv) and -36.1 dBc (ss_cold); noise 34.7 -> 41.1 nV/rtHz at
   tt and 44.1 -> 51.9 at ff_hot_lowv; gain at gsel 1 1.5 dB lower. Not taken: it moves
   the noise row further off and still misses at ss_cold.

**What it would take.** At ss_cold the cells need about 7 dB less HD3: kS' near 4 (the
noise of attempt 1) or a cell with more overdrive at the same conductance (a narrower
unit, which costs the headroom at x = 0.88 that P1 of the review sized for), or the
cells' wells tied to their own sources to take out the body effect. The row stands in
signoff/pending with its best figure.
