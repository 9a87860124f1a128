# thd at ff, 1.08 V, 85 C with bcs passives: the driver's gate level

## What was seen

The thd_ff_lowv_bcs row (ff devices, 1.08 V, 85 C, resistors, MIM and HBT at bcs) read
-55.0, -39.6 and -52.1 dBc at gsel 0, 0.5 and 1 (signoff sim thd, extracted core), against
-40. ff_hot_lowv, the same devices, supply and temperature with wcs passives, reads -42.7
at gsel 0.5. A scratch copy of the thd deck that wrote the inner nodes (gsel 0.5, same
output swing) gave:

| node pair | bcs | wcs |
|---|---|---|
| TIA outputs tp/tn | -42.9 dBc | -43.2 dBc |
| driver inputs dp/dn (its error) | -29.7 dBc | -34.3 dBc |
| driver sink gates gp/gn, fundamental, peak | 167 mV | 142 mV |
| outputs | -39.6 dBc | -42.7 dBc |

The TIA's HD3 is the same at both, and the outputs' HD3 is in phase with it (200 and 203
deg against the fundamental), so bcs adds about -50 dBc of the driver's own HD3 on top.

## Cause

A scratch deck of the driver alone (cg_drv with its Rin and Rfb, an ideal differential
input at vdd - 0.25 V, 14.9 mV a side at 1 MHz, 1 pF a side, schematic) gave -48.9 dBc
at ff, 1.08 V, bcs; -62.1 at ff_hot_lowv; -50.6 at ss_hot; -74.0 at tt. Cc did not move
it (22u and 30u: -48.9 and -49.0), and lower loads, which carry more current, made it
worse (30 squares: -44.5 dBc), since they raise the sinks' Vgs. The cause is the level of
gp/gn, the sinks' gates: with 4u/2u sinks gp sat at 0.565 V, its crest at 0.649 V, while
the fold node f1 sat at 0.816 V, which left the PMOS cascodes 0.17 V of Vsd at the crest,
at the edge of saturation. At 1.08 V the window for gp is narrow: above the bottom loads'
0.15 V of degeneration, their Vdsat and the swing, and below f1 (vdd - 0.25 V) less the
cascodes' Vsd and the swing.

## Fix

The sinks are 3.5u/1u (W/L 3.5): their Vgs puts gp near 0.48 V at 1.08 V, mid-window. The
sweep of the sink width at L = 1u (driver alone, scratch, schematic; gp at ff, 1.08 V, bcs)
shows both edges of the window:

| sinks | ss_hot | ff_hot_lowv | ff, 1.08 V, bcs | gp there |
|---|---|---|---|---|
| 4u/2u (before) | -50.6 | -62.1 | -48.9 | 0.565 V |
| 3u/1u | -58.7 | -71.2 | -62.0 | 0.512 V |
| 3.5u/1u | -60.0 | -70.4 | -63.0 | 0.484 V |
| 4u/1u | -58.8 | -67.1 | -60.0 | 0.461 V |
| 5u/1u | -54.4 | -58.7 | -53.2 | 0.425 V |
| 6u/1u | -50.9 | -53.4 | -50.3 | 0.397 V |

With 3.5u/1u the driver alone reads -84.6 dBc at ss_cold and -82.2 at ff_hot.

Whole circuit, extracted core (signoff sim thd):

| case | gsel 0 | gsel 0.5 | gsel 1 |
|---|---|---|---|
| ff, 1.08 V, 85 C, bcs, before | -55.0 | -39.6 | -52.1 |
| ff, 1.08 V, 85 C, bcs, 3.5u/1u sinks | -55.3 | -42.5 | -59.3 |

The sinks' higher gm at the same current also moves the driver's second pole up: drv_dm
at ff_hot, gsel 1 reads 72.0 deg (signoff sim stb_out, extracted core), against 63 deg
with 4u/2u. cg_drv is outside the drawn core, so the layout does not change.
