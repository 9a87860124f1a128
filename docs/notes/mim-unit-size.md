# MIM capacitors above the kit's size limit

The compensation capacitors of cg_ctrl (14, 14, 38 and 79 pF) and cg_att's 35 pF
outer-loop capacitor were drawn as single cap_cmim devices up to 230 um square. The
kit's DRC allows at most 5625 um2 of MIM in one device (MIM.g), and the PCell's own
limit is 8 pF.

## Fix

Each of them is now written in the schematic as equal units of at most 5625 um2, one
instance a unit with no multiplier, so the layout and the schematic hold the same
devices:

| Capacitor | Units | Unit size |
|---|---|---|
| XC1, XC2 (cg_ctrl) | 2 each | 68.59 um square |
| XC3 (cg_ctrl) | 5 | 71.55 um square |
| XC4 (cg_ctrl) | 10 | 72.73 um square |
| XCcm (cg_att) | 5 | 68.87 um square |
| XCcm (cg_out, not drawn) | 5 | 68.87 um square |

The total area of each moves by less than 0.02 %. The units add perimeter, about 0.15 %
of the capacitance.
