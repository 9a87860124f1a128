# cusp-gain layout checks

The drawn core (`cg_core`) must meet every rule of the kit. Two of them are easily
broken in a dense analog core and are watched while it is drawn: LU.b, the reach of
substrate ties around N+ areas, and the spacing beside wide metal. `layout/rules.py` measures both on
the flattened layout with klayout.db, so you can run it on every draft of the core. It
does not replace the kit's DRC deck, which still has to pass.


## The drawn core

`layout/core.py` draws cg_core (cg_ctrl with cg_att, its OTA and its CM amplifier) from
the kit's PCells and writes `build/layout/cg_core.gds`. It reads the devices and their
nets from the `cir/` files, so the drawing always holds the schematic's devices; the
placement and the wiring are the script's own. You build and check it with:

    make layout        # build/layout/cg_core.gds
    make pex           # the netlist that the benches simulate
    make rules         # LU.b and the wide-metal spaces
    make layout-png    # docs/core_layout.png
    signoff run signoff/cusp-gain-core.toml

The drawn core measures 598 x 802 um: `cg_core.area_um2` is 479,556 um2 in the CI run of 749e7df
(signoff/cusp-gain-core.toml).

![The drawn core](core_layout.png)

### Floorplan

Devices sit in rows, from the bottom:

| Rows | What they hold |
|---|---|
| ctrl capacitors (3 rows) | the Miller capacitors of A1 to A4 in 68.6 to 72.7 um units, and the vt capacitor |
| ctrl transistors (7 rows) | bias and tails, the PMOS on vdd, the A1/A2 loads and pairs, the A3 and A4 sensing pairs, the fold mirrors |
| ctrl strips (3 rows) | the vc and vref dividers, the fold tops and the nulling strips |
| unit strips | Ra, Rb, Rv, Rc and R2, the quarter Rc and the loop-probe gate strips |
| R1 cells and replica | the ten R1 units and the five replica units on one vg line |
| attenuator (4 rows) | the OTA, its PMOS with the CM amplifier's, the CM amplifier with the copies, their strips |
| attenuator capacitors | cascode-source, shunt and outer-loop capacitors |

Every NMOS row has a substrate tie along its foot, and every PMOS row an n-well tie
along the foot of each well. PMOS of different bulk nets get wells of their own: vdd, vt
(the R1 row) and the sources of the A1 and A2 pairs.

### Matching

| Group | Placement |
|---|---|
| vc and vref dividers | segments of the two strings interleaved A B B A, two dummy strips at each end |
| Ra, Rb, Rv, Rc, R2 | one row of 4 x 20 um strips mirrored about its centre (R2p and R2n at mirror places), a dummy at each end |
| A3 and A4 fold tops (Rt) | the two strips of each pair interleaved A B B A, with dummies |
| CM amplifier tops (Rtx, Rty) | interleaved A B B A, with dummies |
| A1, A2, A3, A4, the OTA's input pair, the CM amplifier's two pairs | each device cut into two equal halves placed A B B A, a dummy finger at each end |
| R1 cells and replica | one row, one well on vt, one gate line, a dummy unit at each end |

Long strips are cut into equal straight segments of at most 60 um, joined in the wiring,
so every strip of a matched set has the same segments. Dummies have all their terminals
on one net (vss, or the well's net for PMOS), and LVS drops them.

### Wiring

Each pin rises on Metal2 to the channel above its row, where every net of the row has a
Metal3 track. A net that spans rows has one Metal4 trunk near the middle of its pins,
and each port is labelled on its trunk. The capacitors' plates come down from Metal5 and
TopMetal1 through via stacks beside each unit. The script prints every device it places
with its nets, and every row's and trunk's wiring.

| Port | Net |
|---|---|
| vdd, vss | supplies |
| vc, vref | control and reference inputs |
| ip, in | attenuator inputs (from cg_vi) |
| iop, ion | attenuator outputs (to the TIA's summing nodes) |
| vg, vt | the cells' gate line and level |
| ib1, ib2, ib3 | bias currents from cg_bias |
| vgp, vgn | the attenuator's virtual grounds (OTA outputs) |
| vgpf, vgnf, vgpc, vgnc, cmp, cmn | the OTA's inputs, the CM amplifier's inputs and the OTA's CM sense, joined to vgp/vgn by the loop probes in cusp_gain |

### Extraction

signoff extracts the layout with Magic (capacitance only). Magic gives every poly
resistor body a node of its own, tied to ground only through 1e15 ohm, and ngspice then
needed minutes of gmin and source stepping for each operating point of the core.
`layout/pex.py` writes the same devices with each body's capacitance moved half to each
end of its resistor and couplings under 1 fF moved to ground at both ends, so every net
keeps its capacitance. The benches of both configurations simulate that netlist
(`extracted` in the configurations).

### Planted fault

`tests/faults/layout_vg_via.patch` leaves out the Via2 of one R1 cell's gate column, so
that cell's gate floats off the vg line. signoff's LVS of cusp-gain-core must fail on it.

## Running the check

You run it on the drawn core with make, after `make layout` has written the GDS:

    make layout rules

`make check` does the same before the sign-off, so the figures are printed in the CI
log. By hand, you run it with any Python interpreter that imports klayout.db, on a GDS
file and its top cell:

    $PYTHON_EXE layout/rules.py build/layout/cg_core.gds cg_core

Progress is printed on stderr as each rule runs. The figures are printed on stdout, one
`name = number` a line, and a verdict line follows them (`verdict: PASS`, or
`verdict: FAIL` with the figures that break a rule).

| Exit status | Meaning |
|---|---|
| 0 | every rule holds |
| 1 | at least one rule is broken |
| 2 | the check cannot run (a missing file or cell, an unreadable or empty layout, an error in the script), and no figure is printed |

The tests in `tests/test_rules.py` draw small cases and run under `python3 -m pytest`
with any interpreter that imports both klayout.db and pytest. `$PYTHON_EXE` has klayout
but no pytest.

## LU.b: substrate ties

Every part of an N+ area outside an n-well must lie within 20 um of a substrate tie.
The layers are derived as the kit's KLayout DRC deck derives them:

| Derived layer | Drawn layers |
|---|---|
| p-well | the cell's extent, less PWell:block, NWell and the 1 nm rim of DigiSub |
| N+ area | Activ not covered by pSD or nSD:block, in the p-well |
| substrate tie | Activ covered by pSD, in the p-well |

Note that nSD itself takes no part, because every Activ outside pSD counts as N+. The
distance is Euclidean. A tie's reach is grown with a 128-corner polygon inscribed in the
circle, so a distance can be overstated by 0.03 % but is never understated.

| Figure | Meaning |
|---|---|
| `lub_max_um` | largest distance from any part of an N+ area to its nearest tie (um, to 5 nm), 0 when there is no N+ area and inf when there is no tie |
| `lub_violations` | number of N+ areas with any part farther than 20 um from every tie |

## Wide-metal spacing

A line wider than the width limit must keep the space to any metal of its layer where
the two run side by side for longer than the run limit. A line counts as wide where it
survives a shrink by half the width limit and the grow back.

| Layer | Kit rule | Wider than (um) | Run above (um) | Space at least (um) |
|---|---|---|---|---|
| Metal1 | M1.e | 0.3 | 1 | 0.22 |
| Metal1 | M1.f | 10 | 10 | 0.6 |
| Metal2 to Metal5 | Mn.e | 0.39 | 1 | 0.24 |
| Metal2 to Metal5 | Mn.f | 10 | 10 | 0.6 |
| TopMetal2 | TM2.bR | 5 | 50 | 5 |

TM2.bR is a recommended rule of the kit, and TopMetal2 inside an inductor area (IND) is
not taken as wide. Spaces are measured with the projection metric, so only the parts of
two edges that face each other count. The run is the projected length of one edge onto
the other.

| Figure | Meaning |
|---|---|
| `wide_space_m1_violations` | number of violating areas on Metal1, M1.e and M1.f together |
| `wide_space_m2_violations` to `wide_space_m5_violations` | the same on Metal2 to Metal5 |
| `wide_space_tm2_violations` | the same on TopMetal2 |

Two edges closer than the space make one violating area, whichever of the two lines is
the wide one. The minimum width and space rules of each layer are left to the kit's deck.

## Differences from the kit's deck

The rule values are the kit's own (KLayout DRC deck, sections 5.16 Metal1, 5.17 Metaln,
5.25 TopMetal2 and 7.2 Latch-up), and a test compares them with the deck's rule values.
The check is stricter than the deck in two places, both seen with KLayout 0.30.8:

- The deck's LU.b flags an N+ area only when no part of it lies within 20 um of a tie,
  and it grows the ties in 0.5 um octagon steps. An N+ strip 40 um long with a tie at
  one end passes the deck. `rules.py` judges every part of the area, as the rule's text
  asks, so the strip fails.
- The deck checks each layer against its own wide part with shielding on, so the edges
  of a wide line shield the gap between two wide lines from the check. Only a wide line
  beside a narrow one is found, and two 0.5 um Metal2 lines 0.22 um apart pass the deck.
  `rules.py` checks without shielding. The gap is reported to the kit's maintainers in the
  open IHP Open PDK issue "[KLayout][DRC] Mn.{e,f}: doesn't account for spacing between
  metals that reach width threshold".
