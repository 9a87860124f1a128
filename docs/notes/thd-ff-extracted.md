# thd at ff_hot, gsel 0.5, on the extracted core

The first sign-off run with the drawn core (CI run of 749e7df, every whole-circuit bench
on the core's extraction) read thd -39.43 dBc at ff_hot, gsel 0.5, against the limit of
-40. The same bench on the schematic gives -42.18 dBc (signoff sim thd --corner ff_hot
--at gsel=0.5 --schematic). The other corners at gsel 0.5 read -40.4 to -58.6 dBc on the
extraction.

## Cause

Not analysed yet. The extraction adds about 0.26 pF of wiring to each virtual ground
(vgp, vgn) and 0.12 to 0.15 pF to the OTA's gp/gn, so the attenuator loop's gain at the
harmonics is the first suspect; ff_hot has the most bias and the highest crossing.

## Fix

Not made. The row stands in `signoff/pending` under thd with both figures.
