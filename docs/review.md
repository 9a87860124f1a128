# Design review table

Each finding of the plan's design review (D1-D9), the run or test that covers
it in this project, the figure it gave, and what is not run yet. Figures are
schematic; "run" names the bench (bench/NAME.sp) and the corner.

| finding | run or test | figure | not yet run |
|---|---|---|---|
| D1 RF cell under the output swing | thd row at gsel 0, 0.5, 1 at four corners; a node-by-node HD3 run at ff_hot gsel 0.5 (scratch copy of thd.sp writing the internal nodes) | thd -45.0 to -73.0 dBc (sign-off run, 12 cases, all met); before the fix of docs/notes/thd-ff.md, at ff_hot gsel 0.5: ip/in -54 dBc, TIA summing nodes -22.6 dBc, TIA outputs -38.9 dBc: the TIA stage, not the cells of cg_att | HD3 against amplitude of cg_out at gsel 1 and 0.5 (a sweep) |
| D2 ip/in swing and CM | stb_att (vi_cm loop, case 3), thd row at gsel 0 | vi_cm 96-112 deg at tt; thd at gsel 0: -45.0 to -55.9 dBc over the corners | HD3 against amplitude of cg_att at gsel 0 and 0.5 |
| D3 control inputs where no pair works | ctrl_x at tt, ss_cold, ss_hot, ff_hot and ss/-40 C/1.08 V/res bcs (vc 0.10..0.90 V) | x at vc 0.10 / 0.90: 0.0986 / 0.908 (tt), x_err 0.7-2.5 % over vc 0.15-0.85, worst at vc 0.15 | - |
| D4 replica Vds and sensing offsets | ctrl_x (rep_vs_cell at x = 0.15 and 0.88) | 1.2-2.4 % at x = 0.15 (misses 1 %), 0.0-0.9 % at x = 0.88; `make mismatch`: the A3/A4 sensing pairs give 0.094 dB of mid-gain sigma | - |
| D5 noise of sources and network | noise bench with contributions by device group (meas/noise.py) | 67.5 nV/rtHz at tt (53.5-86.1 over the corners); after attempt 1, at tt: attenuator OTA 47, TIA OTA 27, cg_vi 24, driver 18 | groups at ss_hot printed by the sign-off run, not tabled here |
| D6 levels at 1.08 V | bench/headroom.sp at ss_cold, ss_hot, tt, ff_hot; docs/notes/headroom.md | vt moved to vdd - 0.25 V; cells 5 units | - |
| D7 DC in the triode cells | celldc at tt (gsel 1) | 65 nA in an R1 set, above the plan's 1 % of the 5 uA signal current (50 nA); 39 nA in an RF set | celldc at the other corners |
| D8 law budget over the window | gainlaw law_err_db at four corners | 0.73-0.77 dB over x = 0.163-0.837 (the law alone is 0.75) | - |
| D9 30-sample sigma reads high | offset and midgain rows, measured against designed (docs/datasheet.md) | 5.3 mV against 1.5 designed; 0.189 dB against 0.145 designed | - |
| D14 mismatch rows against the budget | `make mismatch` (midgain by device group, 30 fixed seeds, tt), docs/notes/mismatch.md | row 0.189 dB, groups 0.167 dB root sum of squares: A3/A4 pairs 0.094, their mirrors 0.079, PMOS cascodes 0.046, A1/A2 0.045, cg_vi 0.042, cg_vi's cg_cmamp 0.034 | offset by device group (`make mismatch-offset`) |
