# ctrl: A3/A4 as a PMOS-mirror OTA has no room at the cell level

Failure (by kit numbers, before sizing): A3 and A4 sense vtp = vdd - 0.167 V and
vtm = vdd - 0.208 V. A plain NMOS pair over a diode-connected PMOS mirror puts the
pair drains at vdd - Vsg(load), 0.58 V below vdd at ss_cold (4/1 PMOS at 2.5-5 uA:
Vsg 0.515 V tt, 0.576 V ss_cold), while a weak-inversion pair holds its sources only
0.2-0.25 V below its gates: drains below sources, the pair cannot conduct.

Fix: NMOS-input folded cascode. Top sources are rppd strips Rt (~38 kOhm, 0.19 V at
5 uA; at this headroom a resistor has the lowest gm for its current and matches
best), PMOS cascodes (16/16) fold 1.25 uA each into a wide-swing cascoded NMOS
mirror. vbc comes from a replica branch (Rcb = 2 Rt in squares, cascode units as
diodes) so the fold nodes sit at vdd - 5 uA * Rt at every corner.
Run: operating points of cg_ctrl at tt, ss_cold, ff_hot (ngspice, schematic).
