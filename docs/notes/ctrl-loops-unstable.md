# ctrl: all four loops unstable with 2 pF Miller capacitors

Failure (stb_ctrl, tt, gsel 1, first cut with 2 pF Miller in A1-A4): phase margins
replica -54, vi_c -7, vi_ref -18 deg; buffer read as a negative return ratio. A
20 nA, 1 us current kick into node A grew into a large oscillation (transient,
tt). Cause: crossovers at 0.4-0.8 MHz, above the non-dominant poles: the 400 um2
load mirror of A1/A2 and its copy in the second stage (~0.8-1.4 MHz), the mirror
node of A3/A4 (~0.25 MHz) and their fold nodes (~0.6 MHz); the replica loop also
couples to the buffer loop through the replica itself.

Fix: A1/A2 Miller 14 pF with ~52 kOhm nulling resistors; A3 and A4 Miller 20 pF
with ~39 kOhm. The nulling resistors (zero near the second-stage pole) gave the
largest gain in margin. Result: every loop 62-98 deg at tt, ss_cold, ss_hot,
ff_hot and ss/-40 C/res bcs, gsel 0 and 1; the same kick decays at tt, ss_cold
and ff_hot.
Cost: ~66 pF of cap_cmim (about 44,000 um2 of MIM, which can lie over the devices).
Run: stb_ctrl (signoff sim) at the four corners and the crossing; xtran kick by hand.

Update: the A3/A4 capacitors were later raised to 38 and 40 pF (ctrl-loops-coupled.md).
