# MIM top plate left open in the extraction

The first extraction of the drawn core matched every device but the capacitors: each
cap_cmim's top plate came out as a net of its own, and LVS reported 29 capacitors in the
layout against 10 (parallel ones as one) in the schematic.

## Cause

The kit's PCell draws the top plate as TopMetal1 over a grid of Vmim cuts. Magic turns
the grown Vmim grid into the plate's contact and joins only the TopMetal1 that overlaps
that contact to the plate. The layout's TopMetal1 tab touched the plate along its edge,
where the PCell's TopMetal1 runs 0.04 um past the MIM and no Vmim lies, so Magic saw two
nets. A lone TopVia1 from the tab to Metal5 was suspected first and ruled out on a small
case: one TopVia1 and arrays of two by two or three by three all connect.

## Fix

The top-plate tab in `layout/core.py` reaches 3 um into the plate, over the Vmim grid.
Every capacitor then matched, and the kit's DRC stayed clean.
