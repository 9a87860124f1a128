# The first point of the gainlaw bench's second sweep

## What failed

The gainlaw bench runs two DC sweeps of vc from 0.10 V (input difference +0.5 mV,
then -0.5 mV). The operating-point hold added for D13 read 29 mV of drift at tt at
that first point. In the second sweep's plot the first point read vc = 0.163 V (the
source's own value) with vg at 0.105 V, where the first sweep read vg 0.607 V at
vc 0.10 V. The gain law's vc = 0.10 V point came from two different circuits.

## Cause

ngspice solved the first point of the second sweep at the source's own value, not
at the swept start. `alter vvc dc = 0.10` before the sweep did not change it.

## Fix

Both sweeps start one step early, at 0.09 V, and that point is dropped. The bench
prints `vc_err_mv`, the largest gap between the swept source and its step value at
the kept points (row op_gainlaw_sweep, at most 0.1 mV), and holds the first kept
point in a 200 us transient (row op_gainlaw). At tt: 9e-10 mV and 0.0013 mV.
