# Operating point of the extracted core

The first runs on the core's extraction as signoff writes it did not finish: core_att
at tt had spent over 15 minutes of CPU in gmin stepping, and bw at tt as long, where the
schematic takes under a minute.

## Cause

Magic gives each of the core's 499 rppd and rhigh segment bodies a node of its own,
coupled by capacitance to its ends, its neighbours and the substrate, and signoff ties
each such node to ground through 1e15 ohm. On an op-only deck of core_att at tt, with the
same devices:

| netlist | operating point |
|---|---|
| as extracted | still in gmin stepping after 120 s |
| body nodes removed | 31 s (source stepping) |
| body nodes removed, all couplings to ground | 9 s |
| layout/pex.py (bodies spread to their ends, couplings under 1 fF grounded) | 10 s |

## Fix

`make pex` runs signoff's extraction and `layout/pex.py`, which moves each body's
capacitance half to each end of its resistor and grounds the couplings under 1 fF at both
ends. Every net keeps its capacitance, the devices are Magic's, and both configurations
simulate that netlist through `extracted`. core_att at tt then took 49 s.
