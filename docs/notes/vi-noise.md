# cg_vi: input noise 14.7 nV/rtHz at tt against the 10 budgeted

Runs: the noise bench (schematic, .noise at 1 MHz, gsel 1), cg_vi's devices read one by
one from its raw file and referred to the input as meas/noise.py refers the groups.

**Seen.** The first cut of the redesign (pair 80u/0.5u at 124 uA a side, split tails and
tops with 0.1 V and 0.08 V of rppd degeneration) gave cg_vi 16.1 nV/rtHz at tt, 50.2 for
the whole circuit:

| device group | first cut | centre-tapped tail |
|---|---|---|
| tops, rppd degeneration (two) | 8.6 | 8.8 |
| tops, PMOS (two) | 7.7 | 7.8 |
| RS (two strips) | 7.4 | 7.6 |
| tails, rppd and NMOS (two) | 7.3 | 0.0 |
| pair (two) | 4.4 | 4.4 |
| cg_vi | 16.1 | 14.7 |

With the centre-tapped tail cg_vi reads 13.3 at ss_cold and 17.3 at ss_hot and
ff_hot_lowv. The whole circuit reads 50.2 at tt (64.7 at ss_hot, 69.6 at ff_hot_lowv).

**Cause.** Three terms are fixed by the plan's own numbers. RS_eff = 3.58 kOhm has about
7 nV of thermal noise in RS and the pair, whatever the current. A top's noise current is
about 4kT I/V_R (its rppd) plus the PMOS's 2qI fnto shrunk by (1 + gm R)^2; I RS near
0.35 V fixes I against RS_eff, so the tops reach the input as RS_eff sqrt(I/V_R). With
0.25 V from vdd to vt, V_R cannot exceed about 0.08 V (docs/notes/vi-tops-headroom.md):
by that formula 0.10 V would take the tops' terms from 11.8 to about 10.5 only. Since every term
scales near sqrt(RS_eff), 10 nV needs RS_eff near 1.7 kOhm, which doubles the ip/in swing
against the same headroom.

**Fix.** The tail moved into the centre tap of RS, where its current is common-mode and its
noise leaves the signal (and its mismatch, the largest offset term before). The tops are
unchanged. The floor of this topology is about 14 nV at tt; less needs a larger gap from
vdd to vt (cg_ctrl) or a lower kS' with that gap. Until then the budget's other terms must
absorb the difference (14.7 against 10 nV, about 11 nV in power).
