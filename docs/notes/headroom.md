# Headroom at the plan's levels, from the kit (design-review finding D6)

**Decision taken from this table** (the first block cuts, drafted at vdd - 0.20 V, were
re-levelled to it before any corner was tuned): the cell level
is vt = vdd - 0.25 V (cg_ctrl: Ra = 11 Ru over Rb = 1 Ru, I_v = vref/4/(6 Ru), so
vdd - vt = 12/6 x vref/4 = 0.25 V, a ratio), and R1 and the replica are 5 triode
units (W/L 30), RF 9 units (kF = 5/9). The cell polarity (PMOS, well at vt) stands.

All figures are **schematic**: ngspice operating points of the kit's own sg13_lv models
(PSP). Each device is a one-device fixture at a level of the plan. The run:
`bench/headroom.sp` under `signoff sim CONFIG headroom --corner C` for C = ss_cold, ss_hot,
tt, ff_hot, once as written (vt = vdd - 0.20 V) and once with `--at dvt=0.25`
(vt = vdd - 0.25 V). The signoff header supplies the corner's model sections, temperature
and `.param vdd`, and the deck prints every figure below as `name = number`.
Vth is PSP's operating-point `[vth]` and "model Vdsat" is its `[vdss]`. The knee is
measured: the |Vds| at which the current is 95 % of its saturation line, where the line is
drawn through the currents at |Vds| = 0.3 and 0.4 V.
Not run: the crossings (ff at 1.08 V hot; ss with res bcs) have no MOS figures of their own
here. A resistor corner does not change a MOS figure, and the crossings enter the W/L
arithmetic below through the resistor.

The devices come from the blocks as drafted: A cg_vi pair 40u/0.5u ng=4 at 100 uA; B cg_vi
tail 40u/1u ng=4 at 100 uA; C cg_vi PMOS top unit 10u/1u at 5 uA (20 of them make 100 uA);
D triode cell unit 18u/3u ng=2 (W/L = 6) at Vds = 0, channel at vt, gate at
vg = 0.10 V; E cg_ota2 input device 4u/2u at 10 uA with its gate at the driver summing
node vsum = vt - (vt - 0.60)/8 (Rin:Rfb = 1:7 between vt and vcm), and its 20 uA tail;
F driver output devices (NMOS 4u/2u at 20 uA, PMOS 10u/2u at 5 uA).

## Kit figures (vt = vdd - 0.20 V)

| figure (printed name) | ss_cold 1.08 V -40 C | ss_hot 1.08 V 85 C | tt 1.20 V 27 C | ff_hot 1.32 V 85 C |
|---|---|---|---|---|
| vt = vdd - 0.20 (vt_v) | 0.880 | 0.880 | 1.000 | 1.120 |
| A pair Vgs at 100 uA, gate 0.90 (vgs_in) | 0.447 | 0.392 | 0.371 | 0.297 |
| A pair Vth, source 0.45-0.60 V off bulk (vth_in) | 0.385 | 0.313 | 0.307 | 0.230 |
| A pair Vdsat, model (vdsat_in) | 0.109 | 0.157 | 0.134 | 0.155 |
| A pair gm, mS (gm_in_us/1000) | 1.97 | 1.40 | 1.64 | 1.41 |
| B tail Vth (vth_tail) | 0.305 | 0.220 | 0.220 | 0.138 |
| B tail Vdsat, model (vdsat_tail) | 0.125 | 0.181 | 0.154 | 0.182 |
| B tail knee, 95 % of sat. line (vds95_tail) | 0.095 | 0.136 | 0.116 | 0.136 |
| C PMOS source Vsg (vsg_src) | 0.514 | 0.462 | 0.444 | 0.364 |
| C PMOS source Vth (vth_src) | 0.429 | 0.366 | 0.354 | 0.274 |
| C PMOS source Vdsat, model (vdsat_src) | 0.119 | 0.165 | 0.144 | 0.164 |
| C PMOS source knee (vsd95_src) | 0.108 | 0.131 | 0.119 | 0.130 |
| D cell Vth, well at vt (vth_cell) | 0.423 | 0.360 | 0.348 | 0.269 |
| D cell Vth, well at vdd, Vsb 0.2 (vth_cell_wvdd) | 0.454 | 0.394 | 0.380 | 0.302 |
| D Vov max at vg = 0.10 (vov_max) | 0.357 | 0.420 | 0.552 | 0.751 |
| D gds per square at vg = 0.10, uS (gsq_max_us) | 43.7 | 32.6 | 50.8 | 55.5 |
| D same, well at vdd, uS (gsq_max_wvdd_us) | 38.2 | 28.8 | 46.0 | 51.2 |
| E summing node level (vsum_v) | 0.845 | 0.845 | 0.950 | 1.055 |
| E OTA pair Vgs at 10 uA (vgs_sum) | 0.476 | 0.456 | 0.437 | 0.399 |
| E OTA pair Vth, source off bulk (vth_sum) | 0.341 | 0.261 | 0.274 | 0.208 |
| E OTA tail Vdsat, model (vdsat_otatail) | 0.150 | 0.217 | 0.184 | 0.215 |
| E plain PMOS load Vsg, 10u/2u 5 uA (vsg_load) | 0.555 | 0.518 | 0.492 | 0.418 |
| F output NMOS sink Vdsat (vdsat_outn) | 0.187 | 0.272 | 0.229 | 0.268 |
| F output PMOS source Vdsat (vdsat_outp) | 0.143 | 0.194 | 0.170 | 0.191 |


The plan's estimate of the NMOS threshold was 0.60-0.65 V at ss_cold. At these lengths
the kit gives 0.30-0.39 V for NMOS (body effect included where the source sits off its
bulk) and 0.42-0.45 V for PMOS. Each level below was planned on the higher estimate.

## Triode cell: conductance per square at Vds = 0 against Vsg (uS; unit 18u/3u ng=2, well at vt)

| Vsg (V) | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| 0.30 | 0.0 | 0.8 | 0.9 | 4.4 |
| 0.40 | 1.3 | 4.4 | 5.8 | 11.2 |
| 0.50 | 9.2 | 10.9 | 14.4 | 19.3 |
| 0.60 | 21.1 | 18.6 | 24.1 | 27.4 |
| 0.70 | 33.8 | 26.5 | 33.6 | 35.1 |
| 0.80 | 46.2 | 34.1 | 42.6 | 42.2 |
| 0.90 | 57.7 | 41.4 | 50.8 | 48.6 |
| 1.00 | 68.3 | 48.1 | 58.2 | 54.4 |
| 1.10 | 78.0 | 54.4 | 64.9 | 59.5 |


## Margins at each level (V; first figure vt = vdd - 0.20, second vt = vdd - 0.25)

Swing and drops come from architecture.md: 0.10 V input trough/peak, 36 mV of ip/in
swing at gsel 0, 0.05 V of source degeneration, output 0.60 +- 0.10 V CM with +-0.10 V of
signal a side (0.40-0.80 V).

| margin (printed name) | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| input CM: tail Vds at trough - Vdsat (margin_in_tail) | +0.228 / +0.226 | +0.227 / +0.224 | +0.275 / +0.273 | +0.321 / +0.319 |
| input CM: pair Vds at peak - Vdsat (margin_in_pair) | +0.182 / +0.133 | +0.079 / +0.030 | +0.201 / +0.152 | +0.226 / +0.177 |
| cell level: PMOS source, model Vdsat (margin_vt_src) | -0.005 / +0.045 | -0.051 / -0.001 | -0.030 / +0.020 | -0.050 / +0.000 |
| cell level: PMOS source, knee (margin_vt_src_knee) | +0.006 / +0.056 | -0.017 / +0.033 | -0.005 / +0.045 | -0.016 / +0.034 |
| cell level: NMOS pair at vt, plain PMOS load (margin_vt_plainload) | -0.011 / +0.034 | -0.053 / -0.008 | -0.014 / +0.032 | -0.005 / +0.041 |
| cell level: OTA tail under a pair at vt (margin_vt_tail) | +0.250 / +0.205 | +0.202 / +0.158 | +0.374 / +0.329 | +0.499 / +0.454 |
| summing node: OTA tail (margin_sum_tail) | +0.219 / +0.180 | +0.172 / +0.133 | +0.329 / +0.291 | +0.441 / +0.402 |
| output 0.40 V trough: NMOS sink (margin_out_n) | +0.213 / +0.213 | +0.128 / +0.128 | +0.171 / +0.171 | +0.132 / +0.132 |
| output 0.80 V peak: PMOS source (margin_out_p) | +0.137 / +0.137 | +0.086 / +0.086 | +0.230 / +0.230 | +0.329 / +0.329 |
| triode gate: Vov max (vov_max) | +0.357 / +0.307 | +0.420 / +0.370 | +0.552 / +0.502 | +0.751 / +0.701 |


## Verdict

- **Input CM 0.90 V: closes.** The tail keeps >= 0.22 V above its Vdsat at the input
  trough. The pair's drain (at vt) stays >= 0.08 V above saturation at the input peak
  (ss_hot is tightest). The plan's "0.04 V spare" rested on Vgs = 0.68 V; the kit gives
  0.45 V at ss_cold.
- **Cell level vt = vdd - 0.20 V: does not close for the PMOS sources.** 0.20 V must hold
  the swing (0.036), the degeneration (0.05) and the source's knee (0.108-0.131 V; model
  Vdsat 0.119-0.165 V). That leaves -0.017 to +0.006 V at the knee, -0.051 to -0.005 V on
  the model's Vdsat. cg_vi as drafted drops 0.07 V in its degeneration, which is 20 mV
  worse still. An NMOS pair with its gates at vt and a plain PMOS diode load does not close
  either (-0.053 to -0.005 V), so any pair at vt must fold, as cg_ota2 does.
- **Triode gate down to 0.10 V, PMOS cells: closes, with room.** Vov max =
  vt - 0.10 - |Vth| is 0.36 V (ss_cold), 0.42 (ss_hot), 0.55 (tt) and 0.75 (ff_hot),
  against the plan's 0.15 V. The PMOS polarity stands. A well at vt (no body effect) is
  worth 31-34 mV of Vth and 11-15 % of conductance compared with a well at vdd.
- **Output CM 0.60 +- 0.10 V: closes.** The NMOS sink keeps >= 0.13 V at the 0.40 V
  trough. The PMOS side keeps >= 0.086 V at the 0.80 V peak (ss_hot, 1.08 V, tightest).
- **Driver summing nodes (0.95 V at tt, 0.845 V at 1.08 V): close** for a folded
  NMOS-input OTA. The tail keeps >= 0.17 V.

**Changed level:** vt = vdd - 0.25 V (run with `--at dvt=0.25`, second figures above).
Arithmetic at the worst corner (ss_hot, 1.08 V): PMOS source 0.25 - 0.036 - 0.05 - 0.131
(knee) = +0.033 V (model Vdsat 0.165: -0.001 V). Pair at vt: (0.83 - 0.036) - (0.506 + 0.10)
- 0.158 = +0.030 V. Triode Vov max 0.307 V (ss_cold). A pair at vt with a plain PMOS load
still misses at ss_hot (-0.008 V), so folding stays. The input CM, output CM and
summing-node margins barely move. A way to keep vt = vdd - 0.20 V would be to drop the
degeneration of the PMOS sources to about 0.03 V, at a cost in their noise (D5). The lower
vt costs triode conductance (below) and nothing else found here.

## W/L of the triode cells (R1 = 1.5 kOhm at x = 0.88, vg = 0.10 V)

R1 at x = 0.88 is R2/0.88. With R2 one Ru (4u x 20u rppd, 1.32 kOhm typical) that is
1.5 kOhm at typical rsh, 1.65 kOhm at res wcs and 1.35 kOhm at res bcs. W/L needed =
1 / (R1 x gds per square at vg = 0.10 V):

| case | gsq at vg = 0.10 (uS), dvt 0.20 / 0.25 | R1 target | W/L needed, dvt 0.20 / 0.25 |
|---|---|---|---|
| ss_cold (res wcs) | 43.7 / 37.6 | 1.65 k | 13.9 / 16.1 |
| ss_hot (res wcs) | 32.6 / 28.8 | 1.65 k | 18.6 / 21.0 |
| tt | 50.8 / 46.8 | 1.50 k | 13.1 / 14.3 |
| ff_hot (res bcs) | 55.5 / 52.7 | 1.35 k | 13.4 / 14.1 |
| crossing ss, -40 C, 1.08 V, res bcs | 43.7 / 37.6 | 1.35 k | 16.9 / 19.7 |
| crossing ss, 85 C, 1.08 V, res bcs | 32.6 / 28.8 | 1.35 k | 22.7 / 25.7 |

The limiting corner is ss_hot, not ss_cold: mobility loss at 85 C outweighs the higher
cold threshold. Recommendation:
- **vt = vdd - 0.20 V:** W/L = 24, i.e. 4 units 18u/3u ng=2 in parallel (216 um2, above
  the 200 um2 the mismatch budget asks). Spare conductance: +6 % at the worst crossing,
  +29 % at ss_hot.
- **vt = vdd - 0.25 V (recommended with the level change):** W/L = 30, i.e. 5 units
  (270 um2). Spare: +17 % at the worst crossing, +43 % at ss_hot.

Any larger W/L pushes the low-x end nearer threshold. At x = 0.12 and W/L = 30 a cell
needs about 3 uS a square, which is Vsg of about 0.28 V (ff_hot) to 0.44 V (ss_cold) (table above): moderate
inversion, Vov of a few tens of mV. The Vov/2 swing rule of each cell bench should be
checked there. These per-square figures are for L = 3 um; re-run the deck for another L.
