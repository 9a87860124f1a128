# ctrl: systematic offsets from the low NMOS output resistance

Failure (schematic op, tt, vc = 0.5 V): first cut had nr - vr4 = +1.7 mV (A1) and the
same on nc (A2), A - vtp = +1.6 mV (A3), B - vtm = +0.7 mV (A4); the replica Vds read
42.79 mV against Vds0 = 41.85 mV (+2.2%). Cause: NMOS gds in this kit is high even at
long L (20/20 at 2.6 uA: 0.67 uS, Va ~ 4 V; 6/48 at 1.2 uA: ~1 uS near Vdsat), so a
stage built on an NMOS load or mirror has a gain of 50-150 and any difference between
its output level and its mirror level becomes an input offset.

Fixes:
- A1/A2: the second-stage device is a copy of the load device at half the tail
  current (20/20 at 2.5 uA), so the first stage is balanced: nr - vr4 = -0.06 mV,
  and A1 and A2 err alike (their ratio error is < 0.06% over vc 0.15-0.85 at tt).
- A3/A4: cascoded bottom mirror and long-L PMOS cascodes (stage-1 gain ~500);
  A4's second stage is an NMOS (10/4) whose gate level sits a little below the
  mirror level, so A4's residual offset has the sign of A3's and the two cancel in
  Vds (A and B both move; Vds error +0.33% tt, -0.13% ss_cold, -0.06% ff_hot).

Still open: A3 drives the PMOS pass, whose gate sits at vdd - Vsg and so moves
with vdd and process (0.34 V ss_cold .. 0.75 V ff_hot) while the mirror level
stays near 0.4 V. At ff_hot A and B both sit ~1.6 mV above vtp/vtm: Vds is right
but the replica channel centre is 1.6 mV above vt (x_err 2.7% at ff_hot). Needs
more stage-1 gain in A3 or a pass-gate level that follows the mirror.
Run: ctrl_x at tt, ss_cold, ss_hot, ff_hot (diag lines in its log).

Update (after the per-finger width fix of the kit models): the A4 offset-cancelling
choice above is gone; both second stages now sit at their mirror's level and the
"still open" A3 pass-gate item is fixed by an NMOS sink (ctrl-a3-second-stage-level.md).
