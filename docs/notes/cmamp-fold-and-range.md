# cmamp: fold current and output range of the first low-current cut

**Failed.** The first cut of the lower-current cg_cmamp (resistor tops, PMOS
cascodes, an 8u/16u NMOS mirror with an NMOS cascode and 0.1 V of
degeneration) drew 15 uA an instance. In the whole circuit at tt (midgain
bench, schematic operating point) cg_vi's instance drives its tail gates at
0.33 V, which left its output-side NMOS cascode 27 mV of drain-source voltage
(triode), while the other three outputs sit at 0.39-0.56 V. A half-current
variant of the same cut (standalone operating point, tt) carried 0.30 uA of
fold current against 0.625 uA designed.

**Cause.** The fold current is what Rt leaves after the pair current, and the
tails ran at 2.89 uA against the 2.5 uA of their diode because their drains
sit 0.45 V higher (the kit's NMOS output conductance), so a 15 % error in the
tails became a 50 % error in the fold. The output floor of a cascoded mirror
at one NMOS Vgs plus 0.1 V of degeneration is about 0.45 V.

**Fix.** The fold current is now set by ratios of units: one-unit tails, one
unit into the cascode diode and Rcb = 1.5 Rt in like strips, so the fold
carries half a unit at every corner. The mirror is a self-biased cascode (an
rppd strip between the cascode gate and the mirror gate) with 0.045 V of
degeneration, which works down to out = 0.25 V. Standalone at tt, ss_cold and
ff_hot the systematic input offset stays within 0.25 mV for out from 0.3 to
0.55 V, and the instance draws 10.6 uA at tt (5 uA of it is ib).

**Then.** With an 8u/32u mirror the cg_vi CM loop read 62.5 and 59.3 deg
(stb_att, tt, gsel 0 and 1, schematic); its gate area put the mirror pole near
the crossing. A 4u/16u mirror of the same W/L gives 69.8 and 65.3 deg.
