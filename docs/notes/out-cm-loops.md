# cg_out: the driver's CM loop had no phase margin

**Seen.** stb_out at tt (schematic): the driver's CMFB, opened at its sense
resistors, read a loop gain of -186 at 1 Hz; opened together with both Rfb
paths (its whole CM loop) it read +788 and crossed at 37 MHz at -182 deg. A
transient CM kick on the outputs still settled (the Gear method damps a
high-frequency ring, so that was no proof).

**Cause.** Two CM paths: the CMFB (negative) and Rfb back to the driver's own
inputs, which is positive through the pair tail's output resistance. Opened
alone the CMFB sees an unstable plant, hence the negative reading; closed
together the loop gain is far higher than the CM level needs.

**Fix.** cg_drv has a 10 kOhm strip from the CM sense node to vcmref, which
scales the CM loop gain by 1/6 without moving the CM operating point, and
stb_out opens the driver's CM loop at all four places at once (drv_cm): 78 deg
at 10 MHz at tt. The attenuation multiplies the CMFB's own offset by 6; the
driver's CMFB tail was re-balanced for that (ota2-cm-offset.md).
