# Kit: sg13_lv MOS wider than 10 um per finger is modelled wrong

**Seen.** First bias checks of cg_ota2 at tt (schematic, ngspice op): a PMOS of
w=30u l=2u carried less current than one of w=10u at the same bias
(6.2 uA against 5.5 uA for a third of the width); a w=120u l=1u PMOS carried
0.7 uA where 12 fingers of 10u carry 124 uA. NMOS devices were off by 10-25 %.

**Cause.** The kit's sg13_lv_nmos/pmos subcircuits pass w straight to the PSP
model as the width of one finger; beyond about 10 um the model leaves its
range and gives wrong currents (no warning is printed).

**Fix.** Every MOS wider than 10 um has ng = ceil(w/10 um) (w is the total
width). The first cut of cg_ctrl had been sized on the wrong model; it was
re-sized after the fix (ctrl-a3-second-stage-level.md and the notes it names).
The triode unit cell is 18u/3u in two fingers.
