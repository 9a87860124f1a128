# cg_ota2 and cg_drv: the quiet first stage

## Design

The first stage is an NMOS pair (160u/0.5u, 20 uA a side, weak inversion) folded into
PMOS cascodes. The fold tops are rppd strips from vdd (8.3 kOhm, 0.25 V at tt), so no
PMOS current source sits in the 0.25 V above the fold nodes. The tail (40 uA), the
bottom loads (10 uA each) and every bias mirror carry 0.15 V of rppd degeneration. The
CMFB pair draws from a replica of a fold node (six top strips in series), not from the
fold nodes: it moves the cascode gate vbpc, which both cascodes share, so its noise and
the replica's reach the outputs as common mode only. The attenuator's sinks (4u/2u,
about 31 uA) and their copies in cg_att carry the same 2u x 24u strip (about 0.1 V).

| instance (first cut) | cw | lload | wsink | lsdeg | sink current |
|---|---|---|---|---|---|
| attenuator (defaults) | 80u | 30u | 4u | 24u | about 31 uA |
| TIA | 84u | 20u | 6u | 4u | about 48 uA |

cg_drv has the same first stage, Cc of 21u x 21u, the CM-sense attenuator and
undegenerated 4u/2u sinks with 36-square loads.

## Results of the first cut (schematic)

| figure | tt | ss_hot | ff_hot_lowv | before |
|---|---|---|---|---|
| ota_en en_nv (attenuator OTA) | 9.5 | 12.7 | 14.9 | |
| noise vn_nv, gsel 1 | 38.4 | | | 53.3 (tt) |
| bw f3db_mhz | 50.0 | 7.35 | 4.71 | 20.3, 9.06, 6.46 |
| supply idd_ma | 1.080 | | | 1.080 |

## Failures met on the way

**Latched bench servo.** ota_en first read gp at 36 mV with the sinks off. The servo
that sets vcmref was an E source with a `vol` expression whose braces were not
evaluated. It is a B source now.

**Peaking from a large cascode.** With 40u/4u cascodes the attenuator loop gain rose
back above 1 near 30-60 MHz (stb_att at tt, gsel 1: -50 deg). The cascode's gate
capacitance on the fold node, whose impedance is only R parallel 1/gm, made a pole near
the crossing. The cascodes are 20u/2u now.

**Feedforward through the fold tops.** With the rppd tops the attenuator loop gain has a
plateau near 0.8-1 from 20 to 100 MHz (stb_att at tt, gsel 1, cw 64u: 49.6 deg). Above
a few MHz Cc joins the fold node to the output, so the pair's current meets the output
through the top strip and the load in parallel instead of through the cascode. A larger
Cc (cw 80u and 84u) restores 64-66 deg at tt, but the crossings fall (TIA loop 3.1 MHz
at ff_hot_lowv, gsel 1) and bw misses at ss_hot and ff_hot_lowv. The fix is to take the
compensation from a node that is low-impedance and has no resistor to a rail: an NMOS
cascode on the bottom loads, with Cc to its source.

## Open points

- en is 9.5 nV at tt against 7. The pair alone is 6 nV (differential, 20 uA a side),
  and the cascodes, the tops and the bottom loads add about as much again. At 0.25 V of
  fold headroom, 7 nV needs more pair current or an unfolded first stage.
- The attenuator loop's gain at DC fell from 321 to 41 (stb_att, tt, gsel 1), and
  gain_lf_db at ss_hot reads 15.8 dB against 18.2 at tt: the gain law must be rerun.

## As committed

The attenuator's instance keeps the cascode-source compensation at cw 32u (the NMOS
load cascodes' sources, as above); the TIA's uses plain Miller with a nulling strip
(tia-compensation.md); cg_drv's Cc is 24u. In the sign-off run named in the datasheet
(schematic): noise 34.7 nV/rtHz at tt, every stability row met (stb_out 57.2 deg at
ss_cold, gsel 0), bandwidth 6.52 MHz at ff_hot_lowv (missed), offset sigma 1.92 mV (2.23 before
the first stage became one subcircuit; the circuit is nearly the same, and a removed or
added device changes the values that the seeds draw for the devices after it, as
mismatch.md notes).

## One first stage, compensation in the blocks

**Seen.** cg_drv repeated cg_ota2's first stage line for line (a second copy to keep in
step), and cg_ota2 carried three compensation networks, of which each instance left two
as 1u squares (about 2 fF each) that a layout would still have had to draw.

**Fix.** The first stage is one subcircuit, `cg_ota_fs` (pair, tail, rppd tops, PMOS
cascodes of width wc, the cascode-gate replica and the CMFB pair); cg_ota2 and cg_drv
instantiate it (wc 40u and 20u). cg_ota2 brings out its load cascodes' sources cp/cn and
holds no compensation: cg_att places the 32u cascode-source capacitors and the 14u
shunts on gp/gn, cg_out the TIA's 28u Miller capacitors with their 30-square nulling
strips. The circuit is the same apart from the removed squares and 3 fF wire estimates
on cg_drv's gp/gn. Schematic, `signoff sim` at tt, against the committed circuit before
the change: bw 14.55 MHz (14.47 before), stb_att least 68.19 deg (68.24), stb_out least
59.56 deg (59.57); at ff_hot_lowv bw 6.52 MHz (6.51) and stb_out 70.5 deg.

**Still as it was.** cg_drv keeps its Cc on the fold nodes, the feedforward path named
above: it has no load cascodes whose sources could take Cc, and its loops keep 63 deg
at the worst corner (stb_out), so the driver was not redesigned for it.
