# cusp-gain datasheet

cusp-gain is a fully differential variable-gain amplifier for the baseband AGC of a
low-IF 2.4 GHz receiver, built on IHP SG13G2 sg13_lv devices. You set its gain with one
control voltage vc against a reference vref. The gain follows the pseudo-exponential law
A = K (1/x)(1 - x)/(1 + x) with x = vc/(2 vref), which stays within about 0.75 dB of a
straight line in dB over x = 0.163 to 0.837, so a linear AGC loop sees a dB-linear
amplifier from about +20 dB down to -10 dB. x is the ratio R2/R1 of an rppd strip and a
PMOS triode cell whose gate a replica servo sets, so the law rests on ratios and needs
no trim.

## Pins

| pin | direction | level or range | driven by |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the receiver's analog supply |
| vss | supply | 0 V | ground |
| inp, inn | input | 0.90 V common mode, up to 400 mVppd differential | the mixer or channel filter, 50 Ohm or less a side |
| outp, outn | output | vcm common mode, 400 mVppd differential | into up to 1 pF a side |
| vc | input | 0.10 to 0.90 V (gain falls as vc rises) | the AGC loop's integrator, through 1 kOhm or less |
| vref | input | 0.50 V | a reference, through 10 kOhm or less; vc/(2 vref) sets x |
| vcm | input | 0.60 V | the next stage's input common mode, through 1 kOhm or less |

The inputs draw the gate current of an NMOS pair only. vc and vref each load a 1 MOhm
rppd divider.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| process corners | tt, ss, ff and the crossings sf and fs, with resistors and MIM at their own corners |
| load | 1 pF a side |
| gain setting | gsel 1, 0.5 and 0 in the tables are vc = 0.163, 0.50 and 0.837 V at vref = 0.50 V (x = 0.163, 0.50, 0.837) |

The locked corners are tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs),
ss_hot (ss, 1.08 V, 85 C, wcs), ff_hot (ff, 1.32 V, 85 C, bcs) and ff_hot_lowv (ff,
1.08 V, 85 C, wcs: the least bias current). `make crossings` runs six further crossings
(`docs/runs/crossings.md`).

## How it works

cg_vi turns the input voltage into a current through its degenerated NMOS pair,
i = vid/RS_eff. cg_att splits that current in each half between R2 to its own virtual
ground and R1 to the opposite one, so ia = i (1 - x)/(1 + x) leaves through the copies of
its OTA's sinks. cg_out's TIA turns ia into a voltage across RF, a set of triode cells on
the same gate line as R1, which gives the 1/x, and its driver adds the fixed gain Go into
the load. cg_ctrl makes the gate line vg from vc and vref and the cell level vt = vdd -
0.25 V, and cg_bias gives every block its 5 uA reference.

## Results

Figures are from the sign-off run named in the table's first line. Each is tagged by
what it was simulated on: schematic means the transistor netlists with estimated wire
loads. No figure here is from the Verilog-A model yet, and the core is not yet drawn.

<!-- results: begin -->
<!-- results: end -->

## Designed against measured

The mismatch rows are sigmas over 30 fixed seeds, which read up to 1.21 times high, so
the design aims below the limit (design review D9). Noise is designed to 20 nV/rtHz at
tt so that it stays below 30 at every corner (architecture, revised noise budget).

<!-- designed: begin -->
<!-- designed: end -->

## Notes on the figures

- Each stability row prints one pm_deg for each loop: stb_ctrl the replica loop, the
  vt-side buffer and both V-to-I loops; stb_att the attenuator's DM loop, its OTA's own
  CMFB, the outer CM loop and cg_vi's ip/in CM loop; stb_out the TIA's DM, CMFB and
  output CM loops, the summing-node CM loop and the driver's DM and CM loops. A value of
  180 deg is a loop whose gain stays below 1 at every frequency.
- gainlaw is the incremental differential gain from two DC sweeps of vc
  (`docs/notes/op-guess.md`); func is the cycle-by-cycle gain of a 1 MHz tone in a
  transient from power-up with a slow vc ramp.
- Every AC, noise and DC bench holds its operating point for 200 us and prints the
  largest node drift (op_* rows), so a point left by ngspice's transient fallback
  cannot pass unseen (`docs/notes/op-fallback.md`).
- The gain law under the 30 seeds is in `docs/runs/gainlaw-mismatch.md`, HD3 against
  amplitude along the signal path in `docs/runs/hd3-sweeps.md`.
