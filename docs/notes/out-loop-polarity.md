# cg_out: TIA and driver wired with positive differential feedback

**Seen.** First whole-circuit runs at tt (schematic): the gain law tracked the
ideal law within 0.15 dB, but gainlaw showed random points 9.4 dB low, and the
DC solution at those points had the driver outputs split to 0.21 V and 1.12 V.
stb_out then reported the TIA's differential loop gain at 1 kHz as -129
(meas.stb rejects a loop gain that is not positive real at low frequency).

**Cause.** In cg_ota2, outp follows inp and outn follows inn. The TIA had the
summing node iop on inn with RF from iop to tn, and the driver had dp on inn
with Rfb from outn to dp: both loops were positive feedback. DC and AC runs sat
on the unstable symmetric equilibrium (a perfectly symmetric circuit stays
there in transient too), so the AC gain looked right; some operating points
fell into the latched state.

**Fix.** The TIA takes iop on inp and the driver takes dp on inp, so that the
output wired back to each summing node falls as that node rises. The stb
benches' check that T is positive real at low frequency is what caught it.
