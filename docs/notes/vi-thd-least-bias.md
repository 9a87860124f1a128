# cg_vi: its own distortion at ff_hot_lowv is -43 dBc against the -55 budgeted

**Seen.** `vi_tops` at gsel 0 (400 mVppd in) writes the pair's differential current as the
voltage across RS. Its THD (schematic) is -52.0 dBc at tt, -51.5 at ss_hot, -52.7 at
ss_cold and -43.0 at ff_hot_lowv. The plan gives cg_vi -55 dBc.

**Cause.** The tops copy cg_bias's current, and the CM loop sets the tail to match. At
ff_hot_lowv that current is 26 % low (docs/notes/bias-ptat-spread.md): 95 uA a side
against 124 at tt, with RS at wcs (2.92 kOhm). The pair is then in weak inversion (Vgs
0.27 V, gm 1.7 mS), so 2/gm is 30 % of RS_eff and moves with the signal current, which
swings by 53 % of the bias at the crest.

**Status.** Not fixed in cg_vi. The whole circuit meets the thd row there with margin
(-47.3 dBc at gsel 0), because the later stages' third order partly cancels this one.
The levers are a bias that falls less at that corner (a larger PTAT share in cg_bias) or
more current in the tops, which costs noise as RS_eff sqrt(I).
