# cg_bias: a plain beta multiplier spread -39 % / +52 % over the corners

Figures are schematic (ngspice operating points on the kit's models, `signoff sim` at each
locked corner) from scratch exploration benches, not from a committed bench.

## What failed
The first cut of `cg_bias` was a plain beta multiplier: NMOS 2u/2u, K = 4, an rppd
resistor in the source of the wide side, a PMOS 4u/2u mirror and one PMOS output into a
diode load (sg13_lv_nmos 2u/1u). Tuned to 5.5 uA at tt (rppd 1u x 70u), its output was:

| corner | I_out (uA) | vs tt |
|---|---|---|
| tt, 1.20 V, 27 C | 5.53 | - |
| ss_cold, 1.08 V, -40 C, res wcs | 3.39 | -39 % |
| ss_hot, 1.08 V, 85 C, res wcs | 5.59 | +1 % |
| ff_hot, 1.32 V, 85 C, res bcs | 8.41 | +52 % |

The bias budget's target is about +-20 %.

## Cause
In moderate inversion a constant-gm reference sets I near 1/(mu Cox (W/L) R^2) (weak
inversion: n kT/q ln K / R). Both rise with temperature (mu falls as T^-1.5; kT/q is
PTAT), and R enters squared in strong inversion. The locked corners pair a cold slow
corner with high rppd (wcs) and a hot fast corner with low rppd (bcs), so the temperature,
mobility and resistor terms all add up at both ends.

## Fix
The beta multiplier stays as the core, but most of the output current now comes from a
CTAT loop biased by it: I_c = Vgs(M7)/RC, where M7 runs on a copy of the core current and
a follower M8 holds its Vgs across an rppd resistor. Vgs falls with temperature and rises
at ss, so the slow, cold, high-R corner and the fast, hot, low-R corner pull in opposite
directions. A small PTAT copy (about 14 % at tt, MNP) goes into the same sum node. The
output mirror's reference diode sinks both. Result (`cir/cg_bias.spice`, the same op bench,
8 outputs loaded, output ib1):

| corner | I_out (uA) | vs tt | cg_bias own supply current (uA) |
|---|---|---|---|
| tt | 5.00 | - | 12.2 |
| ss_cold | 5.19 | +3.9 % | 9.7 |
| ss_hot | 4.62 | -7.5 % | 11.8 |
| ff_hot | 5.01 | +0.2 % | 15.7 |

## Still open (crossings, run once by hand, schematic)
The compensation relies on the locked pairing of process with resistor corner. At the
crossings it does not hold within +-20 %:

| crossing | I_out (uA) | vs tt |
|---|---|---|
| ss, 1.08 V, -40 C, res bcs | 6.54 | +31 % |
| ff, 1.32 V, 85 C, res wcs | 3.83 | -23 % |
| ss, 1.08 V, 85 C, res bcs | 5.98 | +20 % |
| ff, 1.08 V, 85 C, res bcs | 4.80 | -4 % |
| ss, 1.32 V, -40 C, res wcs | 5.34 | +7 % |
| ff, 1.32 V, -40 C, res bcs | 5.46 | +9 % |

A current set by Vgs/R moves with 1/R (+-10 %) and with the NMOS threshold. The blocks
mirror their 5 uA into their own devices, so they see this spread directly. Listed here
because no specification row covers it.

## Slimmed reference (the supply revision)
The output mirror's reference now runs at 2.5 uA into a half-size device (1:2 to each
output), the CTAT resistor RC is 452 squares and the PTAT copy and the cascode-bias branch
are halved. The outputs keep 5 uA. Figures are schematic, from the `startup` bench (output
ib1 after the supply ramp, and cg_bias's own current with the eight delivered currents
taken off):

| corner | I_out (uA) | vs tt | own current (uA) | start_ratio |
|---|---|---|---|---|
| tt | 4.98 | - | 8.7 | 1.000 |
| ss_cold | 5.17 | +3.7 % | 6.4 | 1.000 |
| ss_hot | 4.60 | -7.7 % | 8.5 | 1.000 |
| ff_hot | 5.02 | +0.8 % | 11.7 | 1.000 |
| ff_hot_lowv | 3.68 | -26.2 % | 8.5 | 1.000 |

The own current fell from 12.2 to 8.7 uA at tt, so cg_bias draws 48.5 uA with its outputs.
The plan's figure of about 35 uA cannot be met while eight outputs deliver 5 uA each
(40 uA): reaching it needs fewer or smaller outputs, which changes every block's bias.

ff_hot_lowv is the corner that pairs fast devices and hot with rppd at wcs, so every term of
the CTAT current (Vgs of M7 falls, RC rises, and M7's bias from the core falls with the
core's resistor) pulls the same way: the CTAT current is 33 % below tt there, while the PTAT
copy is 23 % above. The two branch currents, from an operating point of the same load at
each corner, against tt:

| corner | CTAT (M8) | PTAT (MNP) |
|---|---|---|
| tt | 2.23 uA | 0.33 uA |
| ss_cold | +12 % | -56 % |
| ss_hot | -8 % | -7 % |
| ff_hot | -9 % | +74 % |
| ff_hot_lowv | -33 % | +23 % |

Moving the blend towards PTAT raises ff_hot_lowv. A linear mix of the branches with a PTAT
share of 25 % instead of 13 % predicts -19 % at ff_hot_lowv, -5 % at ss_cold, -8 % at
ss_hot and +12 % at ff_hot (not simulated). That change was not made, because it moves the
bias of every block at every corner while those blocks are being tuned.

## Half PTAT (the loops at the least and the most bias)

The OTAs' input pairs run in weak inversion, where gm = I/(n kT/q). With 87 % of the
reference from the CTAT loop, the pairs' gm spread 2.2 times over the corners (most at
ss_cold, 5.17 uA at -40 C; least at ff_hot_lowv, 3.68 uA at 85 C), and no compensation
of the TIA held 55 deg at ss_cold with 10 MHz of bandwidth at ff_hot_lowv
(tia-compensation.md). RC is now 800 squares and MNP 2.9u/4u, so each branch gives about
half of the 2.5 uA reference at tt. Output ib1 after the supply ramp (`startup` bench,
schematic, scratch copy of the circuit as committed):

| corner | I_out (uA) | vs tt | I/T against tt |
|---|---|---|---|
| tt | 5.10 | - | 1.00 |
| ss_cold | 4.27 | -16 % | 1.08 |
| ss_hot | 4.84 | -5 % | 0.80 |
| ff_hot | 6.28 | +23 % | 1.03 |
| ff_hot_lowv | 4.51 | -12 % | 0.74 |

I/T, the pairs' gm, now spreads 1.45 times (2.2 before). The current itself spreads
-16 % to +23 %, inside the budget's +-20 % except at ff_hot, where supply_current is not
judged (its row runs at tt). The crossings in docs/runs/crossings.md carry the rest.
