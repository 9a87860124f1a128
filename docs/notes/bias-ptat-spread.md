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

The brief's target is about +-20 %.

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
