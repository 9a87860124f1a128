# cg_ota2: the CMFB left the outputs 20-45 mV off vcmref

**Seen.** cg_ota2 alone and in the signal path at tt (schematic): output CM
23 to 42 mV below vcmref in the attenuator, the TIA and the driver. At the
virtual grounds that is DC through the R1 cells: 30 mV across an 8 kOhm cell
moves its channel level by 15 mV against an overdrive of about 28 mV at the
top of the range.

**Cause.** The CMFB is a current-steering pair that must absorb the mismatch of
the fold currents (PMOS sources against pair tail and NMOS loads, each a copy
of the bias at a different drain voltage); its input-referred offset is that
current error over its gm. Its loop gain does not reduce an offset referred to
its own input.

**Fix.** (1) The attenuator and the TIA each get an outer CM loop: a cg_cmamp,
whose error pair is balanced by symmetry (folded, with a cascoded mirror so
its output level adds no offset), senses the node pair against vt and sets the
OTA's CM reference through a level shift; 10 pF makes it the slow, dominant
loop. Virtual grounds and TIA outputs now sit within 0.3 mV of vt at tt.
(2) The bias units became 8u/8u (from 2u/2u) and the fold sources use a
low-voltage cascode diode, which cut the systematic error; (3) the driver
(cg_drv), which has no outer loop, draws its CMFB tail at 25 uA so that the
halves balance where the fold sources actually sit.
