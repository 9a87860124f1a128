# ctrl: replica loop at ss_cold, gsel 1, after the 6u/96u mirrors

**Failed.** stb_ctrl at ss_cold, gsel 1 (schematic): the replica loop read
48.2 deg with the first cut of the mismatch fixes (A3/A4 bottom mirrors
6u/96u, rppd dividers, larger Rt), and 40.0 deg once the A3/A4 PMOS cascodes
were 24u/24u. The same loop read 66.6 deg with the 3u/48u mirrors.

**Cause.** The bottom mirror's gates, four times the area at the same current,
put the m4a pole near 0.2 MHz, and at ss_cold, gsel 1 the replica loop crosses
at 0.155 MHz (cells near weak inversion give it five times the gain of gsel 0).

**Fix.** XC4 from 40 to 79 pF (230 um square). At 56 pF the loop read 55.4
deg. Result over tt, ss_cold, ss_hot and ff_hot_lowv, gsel 0 and 1: replica
70.0-95.4 deg, buffer 65.1-73.6, vi_c 69.4-80.4, vi_ref 70.8-80.9. The cost
is about 26,000 um2 more of MIM, which can lie over the devices.
