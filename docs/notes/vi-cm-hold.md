# cg_vi: holding ip/in in common mode at twice the tone

## What was seen

thd at gsel 0 read -33.3 dBc at ss_cold, -38.3 at ff_hot and -39.0 at tt (CI run of
749e7df, extracted core; limit -40). In scratch thd runs at ss_cold, gsel 0, an ideal
CM-only 50 Ohm shunt on ip/in, active above 10 kHz, moved it to -42.4 dBc, and the same
shunt on vgp/vgn made it worse (-32.1).

## Cause

ip and in are each fed by a current (the PMOS tops and the pair's drains). The R1 cells'
even-order current is equal on both, so it is common mode, and it leaves a CM voltage at
2 MHz on ip/in. R1 mixes that voltage with the signal into third order, worst at ss_cold,
where the servo gives the cells the least Vov. The slow CM loop (cg_cmamp into the tail
gate) crosses below 1 MHz, and cg_cmamp's own poles near 2 MHz keep it there, so nothing
held ip/in at the second harmonic: stb_att reads the CM impedance per node at ip/in as
2.0-3.4 kOhm at 2 MHz without the path below (z2m_ip, docs/notes/ota-cmfb-loops.md).

## Fix

A fast CM path beside the slow loop, AC-coupled so that the DC level stays cg_cmamp's:

- ip/in are sensed through two 400 kOhm rhigh strips, each bypassed by 0.5 pF, onto one
  node. A pair on ip and in directly would read the DM swing through its offset as a false
  CM at twice the tone.
- A 20u/0.5u NMOS pair at 20 uA compares that node with vt into two 20 kOhm strips.
- 5 pF from the pair's reference-side drain to the tail gate adds a proportional term to
  the slow loop's integral one. Both paths are opened together by stb_att's vi_cm probes.

## Cases tried

At ss_cold, gsel 0, on the circuit before the CMFB repair (signoff sim thd, extracted core):

| case | thd | why it was dropped or kept |
|---|---|---|
| diode pair beside a cross-coupled pair | not run | from vdd a PMOS gives 0.5 uS at ss_cold (349 uS at ff_hot) against the 1 mS needed; from vss 0.15-0.35 mA a device, and about 12 nV/rtHz more noise by arithmetic |
| fast pair sensing ip and in directly (two sizes) | -32.1, -29.4 dBc | the pair's offset turns the +-40 mV DM swing into a false CM at 2 MHz, which the loop writes onto ip/in |
| resistive sense without the bypass capacitors | -43.2 dBc | vi_cm only 37 deg |
| resistive sense bypassed by 0.5 pF (built) | -56.1 dBc | CM impedance at ip/in at 2 MHz 156 Ohm (469 without), vi_cm 66-86 deg |

On that older circuit the hold made gsel 0.5 worse at ff_hot (-35.7 dBc) and ff_hot_lowv
(-36.3): the floating CM had been cancelling part of the TIA's third order there. With the
TIA's sinks at 8u/1u those corners read -45.6 and -42.7 dBc (docs/notes/thd-ff-extracted.md).
gain_sigma_mid over the 30 seeds read 0.1484 dB with the path against 0.1453 without (tt,
older circuit); the rise follows from the new devices shifting the kit's mismatch draws.

## Figures

thd, dBc, extracted core, signoff sim of the revision named:

| corner | gsel 0 | gsel 0.5 | gsel 1 | revision |
|---|---|---|---|---|
| ss_cold | -49.9 | -55.9 | -48.6 | fast path, TIA sinks 8u/1u (as built) |
| tt | -50.6 | -65.9 | -52.6 | fast path, TIA sinks 8u/1u (as built) |
| ss_hot | -50.0 | -48.4 | -54.8 | fast path, TIA sinks 16u/1u |
| ff_hot | -49.2 | -44.4 | -48.4 | fast path, TIA sinks 16u/1u |
| ff_hot_lowv | -51.2 | -39.8 | -50.7 | fast path, TIA sinks 16u/1u |

gsel 0.5 in the ff corners was then set by the TIA's output stage
(docs/notes/thd-ff-extracted.md). Before the path, with the CMFB repair alone, ss_cold read
-32.3, -39.8 and -46.2 dBc at gsel 0, 0.5 and 1.

With the path, stb_att's loops keep 71 deg or more at the five corners and both gsel ends
(scratch sweep with both injections, schematic): vi_cm 77.9 deg at its least. Noise at tt
reads 35.0 nV/rtHz against 34.9 without the path, and the supply at tt 1.088 mA against
1.061. gain_sigma_mid on the as-built circuit is not read yet.
