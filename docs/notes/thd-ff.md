# thd: -38 dBc at ff_hot, gsel 0.5

**Seen.** Sign-off run (schematic): thd -37.96 dBc at ff_hot gsel 0.5 (input
358 mVppd, output 390 mVppd), -45 to -71 dBc in the other eleven cases. A run
that wrote the internal nodes (scratch copy of thd.sp) gave HD3 of -54 dBc at
ip/in, -38.5 dBc at the virtual grounds (a small residue), -22.6 dBc at the
TIA summing nodes (3.4 mV of error) and -38.9 dBc at the TIA outputs.

**Cause.** At gsel 0.5 both the input and the output are large, and the TIA
OTA's class-A output stage (sinks against rppd loads) swings +-40 % of its
26 uA bias to feed RF and the driver's Rin, with a loop gain near 8 at 1 MHz
to correct it.

**Fix.** The OTA's loads are 8 kOhm (31 uA). thd at ff_hot gsel 0.5: -48.8 dBc
(with 26u loads, 7 kOhm and 36 uA: -56.1 dBc, but the bandwidth at ss_hot fell
to 8.8 MHz and the TIA's outer CM loop to 54.9 deg). The outer CM loops' cap
went from 25 to 35 pF to keep their margin.
