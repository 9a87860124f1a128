# cusp-gain datasheet (first cut)

Every figure below is **schematic** (transistor netlists with junction areas and
estimated wire loads; no layout is extracted yet) and comes from the sign-off
run named in the table's first line. No figure is from the Verilog-A model
(not built yet).

## Rows of the specification

<!-- results: begin -->
<!-- results: end -->

## Mismatch rows: measured against designed (design review D9)

| row | limit | designed (architecture: error budgets) | measured, 30 seeds at tt |
|---|---|---|---|
| offset.vos_mv sigma | 3 mV | 1.5 mV | see the table above |
| midgain.gain_db sigma | 0.2 dB | 0.145 dB | see the table above |

## Conditions

vref 0.50 V through 10 kOhm; vcm 0.60 V through 1 kOhm; vc through 1 kOhm;
inputs 0.90 V DC through 50 Ohm per side; 1 pF per output. gsel 1, 0.5, 0 map
to vc = 0.163, 0.50, 0.837 V (x = vc/(2 vref)). Corners: tt 1.20 V 27 C;
ss_cold 1.08 V -40 C (res, cap wcs); ss_hot 1.08 V 85 C (wcs); ff_hot 1.32 V
85 C (bcs).
