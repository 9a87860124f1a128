# cg_vi: the tops' headroom at the crest of gsel 0 (D18)

**Seen.** At kS' = 2.72 the ip/in swing at gsel 0 is 65-75 mVpp. At ss_hot the tops'
PMOS reaches a Vsd of 0.140 V at the crest, 7 mV below the model's Vdsat (0.147 V), so the
model's own figure reads the tops out of saturation.

**Cause.** The model's Vdsat is not the knee of a weakly inverted device behind 0.074 V of
rppd. What counts is the current the top still delivers, so the drop across the whole top
(resistor and PMOS, vdd - ip) is compared with the top's own knee. The `vi_knee` bench
sweeps one top with its degeneration and bias diode and gives the drop at which its current
falls to 95, 98 and 99 % of the saturation line through the drops of 0.3 and 0.4 V.

**Figures.** Schematic, `vi_tops` at gsel 0 (the thd bench's tone, 400 mVppd in) and
`vi_knee`:

| corner | ip swing (mVpp) | PMOS Vsd at crest (V) | model Vdsat (V) | top drop at crest (V) | knee 95 / 98 / 99 % (V) | margin to 99 % |
|---|---|---|---|---|---|---|
| tt | 71 | 0.137 | 0.129 | 0.213 | 0.142 / 0.169 / 0.191 | +22 mV |
| ss_hot | 67 | 0.140 | 0.147 | 0.215 | 0.159 / 0.188 / 0.209 | +5 mV |
| ss_cold | 75 | 0.132 | 0.105 | 0.211 | 0.134 / 0.159 / 0.182 | +29 mV |
| ff_hot_lowv | 65 | 0.153 | 0.143 | 0.217 | 0.158 / 0.187 / 0.208 | +9 mV |

At each of these corners the tops keep at least 99 % of their current at the crest. ss_hot
has the least room (5 mV), so the degeneration cannot grow and kS' cannot fall much below
2.7 unless the gap from vdd to vt grows.

**Fix.** None needed at kS' = 2.72 and 0.074 V of degeneration. A lower kS' (the noise
budget's lever) must first raise the gap between vdd and vt.
