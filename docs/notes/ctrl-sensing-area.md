# ctrl: larger sensing devices cost the replica and buffer loops their margin

**Failed.** To cut the mid-gain sigma, the A3/A4 sensing pairs were doubled
in area (84u/56u) and their bottom mirrors taken to 8u/128u, and the A1/A2
pairs and load mirrors doubled (56u/14u, 28u/28u) with their Miller
capacitors raised from 14 to 20 pF. stb_ctrl at tt, gsel 1 (schematic):
replica loop 63.8 -> 29.1 deg, buffer 68.0 -> 31.3 deg; with the A3/A4
mirrors back at 6u/96u, 40.5 and 42.9 deg. The A1/A2 loops fell from 79-83 to
57-59 deg at tt.

**Cause.** The A3/A4 pair gates load nodes A and B, the outputs of the buffer
and the replica, so doubling their area halves those poles; the A1/A2 load
mirrors set their loops' second pole.

**Fix.** Every sensing device keeps its size. The A1/A2 offsets are weighted
down instead: the dividers take a third (four strips over two, 1.5 MOhm) with
Rv = Rc = 8 Ru, which keeps I_v, I_c and vt as they were, and brings the A1/A2
share of the mid-gain sigma from 0.061 to about 0.046 dB. The A3/A4 PMOS
cascodes, whose Vth error splits the fold current with Rt (0.069 dB at
16u/16u), are 24u/24u: 32u/32u cost the replica loop another 9 deg (55.0 deg
at tt, gsel 1).

**Then.** With the replica loop's capacitor at 79 pF (ctrl-replica-margin-ss-cold.md),
doubling A4's pair and mirror alone was tried: the buffer loop fell to 41.0
deg and the replica to 42.8 deg at ss_cold, gsel 1 (the two loops share the
replica), and B's systematic offset rose to 0.51 mV at ff_hot_lowv. It was not
kept.
