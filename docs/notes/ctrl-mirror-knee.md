# ctrl: A3/A4 bottom mirrors in their knee, cascodes without room

Failure (operating point, tt, same revision): the wide-swing mirrors of A3/A4 (6/48
at 1.25 uA) had their drains at 0.21 V against a knee of 0.26-0.28 V (gds 1.0 uS
against 0.2 uS past the knee), and the 4/2 NMOS cascodes had 0.19 V. With vbn raised
for the mirror, the cascode then had only 0.115 V between e and m3a (0.40 V) and
went into triode when o3 dropped (ff_hot: o3 0.29 V, cascode Vds 0.04 V, A 1.4 mV
off). Cause: m3a = one Vgs of the mirror device has to hold the mirror's knee plus
the cascode's; at 6/48 that left ~0.12 V at tt and none at ff_hot.

Fix: mirror units 3/48 (Vgs 0.50-0.55 V, knee ~0.33 V; in strong inversion the
mirror's share of input offset goes as 1/L, so halving W keeps it), cascodes
16/2 in two fingers (weak inversion, knee ~0.1 V) with the vbn diodes the same unit,
and XRNB 560 sq (nb ~0.36 V): mirror drains 0.36-0.40 V at every corner, cascodes
0.10-0.15 V. Stage-1 gain rose from ~300 to ~1000 at tt.
Run: operating points of cg_ctrl in the ctrl_x deck at tt, ss_cold, ss_hot, ff_hot;
a 3/48 Vds sweep at tt, ss_cold, ff_hot (ngspice, schematic).
