# ctrl: sensing-pair offset estimate above 0.15 mV - open

Hand estimate (Pelgrom with the kit's Avt, gm from the tt operating point; no
mismatch run made yet):
- A3, A4: pair 60/40 (2400 um2) 0.11 mV; bottom mirror 6/48 (288 um2, gm 9 uS,
  only 32% of the pair's signal current reaches it past Rt) 0.17 mV; Rt strips
  0.05-0.08 mV; total ~0.21 mV against the 0.15 mV asked for.
- A1, A2: pair 40/10 0.16 mV, load mirror 20/20 at gm ratio 1.1: 0.30 mV; total
  ~0.34 mV (0.27% of x at mid-range, 0.8% at gsel 1).
Cause: at 0.19 V of headroom the top source must be a resistor or a low-Vdsat PMOS,
either of which takes a large share of the pair's signal current, and low-Vgs
NMOS loads near vss are in weak inversion with gm close to the pair's.
Next: larger bottom mirror (or a mismatch run first, seeds fixed), and a closer
look at a resistor-loaded preamplifier in front of the folded cascode.

Update: the A3/A4 bottom mirrors are now 3/48 (144 um2); in strong inversion the
mirror's input-referred share goes as 1/L (sigma(Vth) x gm), so the 0.17 mV estimate
stands to first order. Not re-estimated from a mismatch run.

Update (measured): `make mismatch` now gives each group's share of the mid-gain
sigma from the 30 fixed seeds (docs/notes/mismatch.md). On the first cut of the
mismatch fixes the A3/A4 pairs read 0.094 dB, their bottom mirrors 0.079, their
PMOS cascodes 0.069, Rt 0.037 and A1/A2 0.061 dB: the cascodes, left out of the
estimate above, were the third largest term.
