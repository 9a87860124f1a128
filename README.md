# cusp-gain

cusp-gain is a dB-linear variable-gain amplifier for the baseband AGC of a
low-IF 2.4 GHz receiver, on IHP SG13G2 sg13_lv devices at 1.08-1.32 V and
-40..85 C. Its gain runs from about +20 to -12 dB against one control voltage
vc, held to a straight line in dB by the pseudo-exponential law
A = K (1/x)(1 - x)/(1 + x) with x = R2/R1 = vc/(2 vref): R1 is a PMOS triode
cell whose gate is servoed by a replica against rppd references, so x follows
vc by ratios alone, with no trim.

```
                 vref  vc                      bias: cg_bias (beta multiplier on rppd,
                   |    |                      Vgs/R share, start-up), 8 x 5 uA
             +-----v----v-----+  vg, vt
             | cg_ctrl        |------------------------------+
             | /4 dividers,   |  vg: triode gates (33 units)  |
             | V-to-I, replica|  vt = vdd - 0.25 V            |
             +----------------+                               |
                    | vg, vt                                  v
 inp o-->+--------+ ip +---------------+ iop +---------------------+--> outp
         | cg_vi  |--->| cg_att        |---->| cg_out              |    1 pF
 inn o-->| gm/RS  |--->| R2, R1 cells, |---->| TIA: RF cells       |--> outn
         | CM loop| in | cg_ota2 +     | ion | (cg_ota2), CM loops |    1 pF
         +--------+    | outer CM loop |     | driver cg_drv, Go=7 |
                       +---------------+     +---------------------+
          i = vid/RS    ia = i (1-x)/(1+x)    vout = 2 Go RF ia
         (cg_core = cg_ctrl + cg_att: the unit to be drawn)
```

A = 2 Go (RF/RS)(1 - x)/(1 + x), RF = (5/9) R1, RS = 3 R2, Go = 7: K = 2.59.

## Results

<!-- results: begin -->
<!-- results: end -->

Rows still missed, parts not built yet, and their reasons: `signoff/pending`
(CI prints it). The datasheet is `docs/datasheet.md`; the design review table
is `docs/review.md`; design failures and their fixes are in `docs/notes/`.

## Two commands on a fresh machine

The main job, the gain law at typical (whole circuit, schematic), with its plot
`docs/gainlaw_tt.png`:

    make gainlaw

The tests and the whole sign-off (this is what `.ci/run` calls):

    make check

`.ci/run` installs what these need (pip: numpy, scipy, pytest, matplotlib) and
stops with a clear message if a tool of the machine is missing.

## Tools the project needs

- `signoff`, the machine's sign-off command (`signoff help`): it runs every
  bench at the locked corners and mismatch seeds and holds each figure to the
  specification's locked limits (`signoff/cusp-gain.limits.toml`, an unchanged
  copy of the lock). Only a verdict of **SIGNOFF PASS** is signed off; SIGNOFF
  OPEN means every failure is on the pending list, which is not a sign-off.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under
  `$PDK_ROOT`.

## Layout of the repository

- `cir/` one block a file: `cg_bias`, `cg_ctrl`, `cg_vi`, `cg_ota2`, `cg_cmamp`,
  `cg_drv` (leaf cells, listed in the configuration), `cg_att`, `cg_out`,
  `cg_core` and `cusp_gain` (parents, included by the benches through
  `bench/top.inc`).
- `bench/` one ngspice deck a bench; `nominal.inc` holds the bench conditions
  and the gsel-to-vc map.
- `meas/` measurement code (raw reader, minimax line and window, -3 dB corner,
  THD, phase margin, noise groups, cycle-by-cycle gain) and `tests/` its tests.
- `signoff/` the configuration, the locked limits and `pending`.
- `docs/` datasheet, review table, `notes/`, plots.
- `layout/`, `model/`: the drawn core and the Verilog-A model are the next
  steps and not built yet (both on the pending list).
