# First DRC pass of the drawn core

The first complete drawing of cg_core failed the kit's KLayout deck on two rules.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| V1.c1 | 292 | The Metal1 straps and gate pads enclosed their Via1 by exactly 0.05 um, which rounding to the 5 nm grid brought under the rule. | Straps and pads were widened to give 0.065 um or more. |
| M3.d | 23 | A net whose only column in a row sat under its own trunk got a track of zero length, a Metal3 square under the minimum area. | Every track is at least 0.5 um long. |

Both were fixed in `layout/core.py`; the deck then reported no error.
