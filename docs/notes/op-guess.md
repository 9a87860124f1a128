# gainlaw: single points of the sweep 12-24 dB low at ss_cold

**Seen.** Whole sign-off run (schematic), gainlaw at ss_cold: the gain tracked
the ideal law within -2.2 to -2.8 dB at 78 of 81 points, but vc = 0.31 and
0.58 V were 24 and 12 dB low, and signoff noted that an operating point had
converged only through ngspice's transient fallback; range_db read 16.8 dB.

**Cause.** Each point's AC analysis starts its operating point from scratch.
With five CM loops and two latched states of the folded OTAs (outputs at a
rail, cascodes off), gmin stepping at some points ends in a wrong state.

**Fix.** gainlaw now takes the incremental gain from two DC sweeps of vc (input
difference +0.5 and -0.5 mV): a DC sweep starts each point from the last one,
so only the first point solves from scratch. At tt the range matches the 81
AC runs (36.3 dB both). Guesses alone (.nodeset at the loops' levels, and of vg
and the replica's ends) did not cure it: at ss_cold two other points failed,
and with a guess on vg the sweep got worse (8 dB). bench/opguess.inc keeps the
guesses for the signal path's levels (vt, virtual grounds, summing nodes, TIA
and driver outputs) for the single-point AC, noise and stb benches. Where the
control generator has a second DC solution at all is not found yet: the
power-up transients (func at every corner) reach the right one. The transients from power-up (func, supply, startup)
do not use it: they show that the circuit reaches the right state by itself.
