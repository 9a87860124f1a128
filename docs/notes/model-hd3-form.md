# Model: third order that follows the gain

The first form of the model carried two constant cubic terms, one at the input
(v - c3_in v^3 ahead of the gain) and one at the output. The two were fitted by
non-negative least squares on the transistors' HD3 at gsel 0, 0.5 and 1 (thd bench,
tt, 8 cycles: -39.1, -46.8 and -51.8 dBc). The fit gave c3_in = 1.00 and c3_out =
0.062 1/V^2, and the model's HD3 then missed the transistors' by 0.7, 2.9 and 10.8 dB
(make model-thd at commit a7dc326, working tree).

## Cause

No pair of constants can fit the three points. Each point alone bounds each term by
4 HD3/A^2: gsel 0 needs c3_in near 1.11, gsel 0.5 allows at most 0.79, and gsel 1
needs c3_out near 0.26 where the fit gives 0.06. The circuit's third order comes
from different blocks at different gains. At gsel 0 it is the R1 cells (their
overdrive is least at the bottom of the window), at gsel 1 the RF cells and the
driver, and `docs/runs/hd3-sweeps.md` shows the attenuator's and the TIA's HD3 both
moving with gsel at a fixed amplitude. At gsel 1 the output's HD3 also grows faster
than a cubic's 12 dB per doubling of amplitude.

## Fix

The input coefficient now has three knots, c3_top, c3_middle and c3_bottom at the x
of gsel 1, 0.5 and 0, and runs linearly in x between them (held at the end values
outside). Each knot is the input-referred coefficient that gives the transistors' HD3
at that gsel's thd amplitude. c3_out stays in the model and is left at zero. The
model's HD3 now lies within 0.2 dB of the transistors' at each gsel
(`docs/runs/model-thd.md`). It is right at the thd bench's amplitude. At other
amplitudes it grows as a cubic, where the circuit's output terms grow faster.
