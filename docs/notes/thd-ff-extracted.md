# thd at gsel 0.5 in the ff corners

## What was seen

The first sign-off run with the drawn core (CI run of 749e7df) read thd -39.4 dBc at
ff_hot, gsel 0.5 against the limit of -40, and -42.2 on the schematic. Its HD7 and HD9 read
-64.7 and -70.7 dBc in the CI run of c69b8de, about 30 dB above gsel 1 at tt, which points
to a hard limit at the crest rather than a triode's soft curve. After the CMFB repair and
the CM hold at ip/in (docs/notes/ota-cmfb-loops.md, docs/notes/vi-cm-hold.md), ff_hot,
gsel 0.5 read -44.4 dBc, but ff_hot_lowv, gsel 0.5 read -39.8 (signoff sim thd, extracted
core).

## Cause

The TIA's first stage has NMOS load cascodes under gtp/gtn (cg_ota2's M7c/M8c, gates on
ib). With 16u/1u sinks, the TIA's second stage held gtp/gtn at 0.304 V at ff_hot, gsel 0,
while the cascodes' sources (tcp/tcn) sat at 0.260 V: 44 mV across a cascode, deep in
triode (scratch operating point, schematic). The first stage then had little gain, and a
scratch AC run read the TIA's loop gain near 15, so the TIA no longer corrected its own
output stage at the crest. The low-frequency gain agrees: at ff_hot_lowv, gsel 0.5 the gain
at 1 MHz read 1.139 with the old sinks and 1.198 with the new ones.

## Fix

The TIA's sinks are 8u/1u (W/L 8, was 16u/1u) and its loads 10 squares (2.6 kOhm, about
95 uA a side, was 14 squares and 67 uA), so the output stage runs at about four times its
peak signal current. gtp/gtn now sit at 0.475 V at ff_hot, gsel 0, with 0.18 V across the
load cascodes. cg_out's own bench deck (ota_en) uses the same instance.

| case (extracted core) | ff_hot, gsel 0.5 | ff_hot_lowv, gsel 0.5 |
|---|---|---|
| CI run of 749e7df | -39.4 dBc | not printed |
| CMFB repair and CM hold, 16u/1u sinks | -44.4 dBc | -39.8 dBc |
| 8u/1u sinks, 10-square loads | -45.6 dBc | -42.7 dBc |

The cost: supply at tt 1.141 mA (limit 1.2), bandwidth at ff_hot_lowv 4.79 MHz (5.12 with
the 16u/1u sinks), noise at tt 35.0 nV/rtHz. stb_out keeps 68 deg or more on every loop at
the five corners and both gsel ends (scratch sweep, schematic).
