# Replica sensing offsets after the capacitor split

The rows replica_sense_a and replica_sense_b (the A3 and A4 sensing loops' largest
input offset over the 30 seeds, limit 0.45 mV) read 0.400 and 0.359 mV before the core
was prepared for drawing, and 0.451 and 0.483 mV after (ctrl_x block bench on the cg_ctrl
schematic, tt; the same figures in the CI run of 749e7df).

## Cause

No device of the sensing loops changed. ngspice draws each device's mismatch from the
seed in netlist order, and the Miller capacitors XC1 to XC4 became 19 separate units for
the kit's MIM area limit, so every device after XC1 got a different draw. On a scratch
copy with the extra units moved to the end of cg_ctrl the old figures came back exactly
(0.400 and 0.359 mV). The new draw shows that the 2400 um2 pairs leave no margin.

## Fix

Not made. Reordering the file would only hide the thin margin. The A3/A4 pairs need more
area or a chopped sensing loop (review D4); both rows stand in `signoff/pending`.
