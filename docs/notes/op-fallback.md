# A transient-op fallback that was not a DC point

## What failed

At sf, -40 C, 1.08 V two of the 30 mismatch samples of the midgain bench read
-12.6 and -11.9 dB against about 3 dB for the rest, and the thd bench at that corner
drove 513 mVppd. Nothing in the run said that the point was wrong.

## Cause

When ngspice's Newton iteration fails at the operating point, it falls back to a
transient from zero and takes the node voltages it reaches at its end as the point.
The default fallback lasts 10 us. The slow loops here (the replica servo of cg_ctrl
and the CM loops, with their dominant poles of 1-5 pF on high-impedance nodes) need
well over 100 us to settle, so the fallback handed on a point where the triode gate
line vg stood at 0.196 V against 0.374 V at the true point. AC, noise and the start
of a transient then ran about that point.

## Fix

- The configuration's `[spice] init` sets `optran 1 1 1 1u 3m 0`: the fallback, when
  it runs, lasts 3 ms, longer than every loop's settling. With it the two samples
  read about 2.98 dB at sf, -40 C, 1.08 V (scratch configuration, schematic).
- Every AC, noise and DC bench includes `bench/opcheck.inc` after its own analyses.
  It solves the point again exactly as the bench did and holds it in a 200 us
  transient; `op_drift_mv`, the largest move of the watched nodes, is a row of the
  project's configuration (at most 0.1 mV). A point that is not DC moves: the
  failing sample above read 177 mV of drift with the 10 us fallback and about
  4e-6 mV with the 3 ms one.
