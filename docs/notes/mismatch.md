# Mismatch rows: offset 5.1 mV and mid-gain 0.385 dB sigma (limits 3 and 0.2)

Runs: offset and midgain over the 30 fixed seeds at tt (schematic, the sign-off
runs of 2026-12-24).

**Seen.** First whole-circuit mismatch runs: offset 8.5 mV, mid gain 0.363 dB.
In the worst offset seed (node-by-node op): virtual grounds 4.3 mV apart (the
attenuator OTA's offset), summing nodes 3.3 mV apart (the TIA OTA's), TIA
outputs 17.7 mV apart, output 178 mV at a gain of 7.9.

**Causes.** (1) The summing nodes carry about 30 uA of DC on each side (the
attenuator copies against the cancel strips and trim sinks); 1-2 % mismatch of
those is a differential current of 0.3-0.6 uA, which flows through RF (up to
4.5 kOhm at gsel 1) and is then multiplied by Go. (2) The OTAs' pair offsets
(1.4 mV sigma with 4u/2u pairs) put DC differential current through the cells.
(3) For the mid gain: every CM loop's offset moves a cell's channel level
against an overdrive of 28-85 mV (the plan's budget: 0.15 mV per sensing pair,
drawn common-centroid; the schematic pairs are 0.6-0.9 mV).

**Attempt 1.** Matched devices drawn as one multi-finger device each instead of
m = N copies (which share one mismatch draw in the kit's models, so their
mismatch was that of one finger); bias mirrors of 8u/8u. Offset 8.5 -> 8.5 mV,
mid gain 0.363 -> 0.363 dB: these devices were not the cause.

**Attempt 2.** The OTA pairs became 40u/1u (for noise, docs/notes/noise.md),
0.6 mV sigma. Offset 8.5 -> 5.1 mV; mid gain 0.363 -> 0.385 dB.

**Next (not done).** Lower the summing nodes' DC (sink and copy bias), a DM
offset loop on the TIA outputs, and sensing pairs of the plan's area.
