# The TIA loop: margin at ss_cold against bandwidth at ff_hot_lowv

**Seen.** With the quiet first stage in cg_ota2 (ota-first-stage.md), the TIA's DM loop
(stb_out, loop tia_dm) lost its margin at the corners with the most gm, while the
bandwidth row needs the loop fast at ff_hot_lowv, the least bias. Each line below is one
scratch copy of the circuit, `signoff sim` of bw and stb_out at the five locked corners
(schematic). "PM" is the least margin over the stb_out loops, "bw" the least -3 dB
bandwidth; both corners are named.

| case | TIA compensation | other changes | PM (deg) | bw (MHz) |
|---|---|---|---|---|
| q1 | dominant pole on gp (36u x 36u), Cf 20u | first cut of the quiet stage | 10.9 (ss_cold, gsel 0) | 10.7 (ff_hot_lowv) |
| t1 | cascode source, as the attenuator (40u) | | -8.9 (ss_cold, gsel 0) | 3.9 (ff_hot_lowv) |
| A | dominant pole, no Cf | | 8.7 (ss_cold, gsel 1) | 11.0 (ff_hot_lowv) |
| B | dominant pole 48u x 48u, no Cf | | 32.5 (ss_cold, gsel 0) | 4.4 (ff_hot_lowv) |
| E | Miller 28u, nulling 10 squares | | 29.4 (ss_cold, gsel 0) | 6.7 (ff_hot_lowv) |
| G | as E, sinks 32u/1u undegenerated | | 28.5 (ss_cold, gsel 0) | 6.8 (ff_hot_lowv) |
| K2 | Miller 28u, nulling 30 squares, Cf 30u | | 49.9 (ss_cold, gsel 0) | 4.4 (ff_hot_lowv) |
| L1 | as K2 | driver Cc 18u, attenuator cw 32u | 39.9 (driver, ss_cold) | 5.8 (ff_hot_lowv) |
| M1 | as K2 | as L1, bias half PTAT | 40.1 (driver, ff_hot) | 8.2 (ff_hot_lowv) |
| M3 | Miller 24u, nulling 30 squares | driver Cc 20u | 45.0 (ss_cold, gsel 0) | 11.9 (ff_hot_lowv) |
| N1 | Miller 26u | driver Cc 22u | 51.3 (ss_cold, gsel 0) | 8.6 (ff_hot_lowv) |
| N3 | Miller 24u, Cf 24u | driver Cc 22u | 42.4 (ss_cold, gsel 0) | 11.9 (ff_hot_lowv) |
| P2 | Miller 26u, nulling 26 squares | driver Cc 24u | 48.3 (ss_cold, gsel 0) | 8.3 (ff_hot_lowv) |
| P1 | Miller 28u, nulling 30 squares, Cf 30u | driver Cc 24u, attenuator cw 32u, bias half PTAT | 57.2 (ss_cold, gsel 0) | 6.5 (ff_hot_lowv) |

P1 is in the circuit: every loop keeps 55 deg, and the bandwidth row stays open.

**Cause.** The TIA's loop crosses at 18.2 MHz at ss_cold, gsel 0, and at 6.3 MHz at
ff_hot_lowv, gsel 1 (P1): 2.9 times apart. Three factors multiply: the pair's gm =
I/(n kT/q) over the corners (2.2 times with the former bias, 1.45 with the PTAT half now
in cg_bias), the MIM and resistor corners, and gsel, since the feedback factor falls as
RF rises towards gsel 1 (about 1.5 times). The TIA's output carries the channel
capacitance of the eleven RF cells, a few pF, so its second pole sits near 25-30 MHz at
ss_cold with 0.8 mS of sink gm. A chain bandwidth of 10 MHz at ff_hot_lowv needs the TIA
to cross near 8 MHz there (M3, N3, with some peaking), which puts 23 MHz or more at
ss_cold, gsel 0, at 42-45 deg.

**Changes made.** The bias is half PTAT (cg_bias: RC 800 squares, MNP 2.9u/4u), which
took the least bias from 3.68 uA at ff_hot_lowv to 4.51 uA and the most from 5.17 uA at
ss_cold to 6.28 uA at ff_hot. The TIA's instance uses plain Miller compensation with a
nulling strip; the attenuator's keeps the cascode-source compensation at 32u.

**Tried and not taken: smaller triode units.** With every triode unit (RF, R1 and the
replica) at 9u/1.5u, the same W/L at a quarter of the area, bw fell to 5.1 MHz at
ff_hot_lowv and 9.1 MHz at tt (scratch copy, bw at the five corners; stb_out was not
finished). With less channel capacitance of its own, RF's Cf (30u x 30u) sets a
closed-loop pole of the TIA near RF Cf, and the loop's compensation no longer matched.
So the cells' capacitance is not the whole limit; the loop and Cf were not redesigned
around the smaller unit in this attempt.

**Not done, and what it would take.** A second pole of the TIA near 60 MHz at ss_cold:
either less capacitance on the TIA output (the RF unit is the R1 unit, whose size the
tracking of RF to R1 and its matching set) or about twice the sinks' gm at the same
current (a class-AB output stage). A compensation that follows gsel (a Cf that grows
with RF) would take the 1.5 times of gsel out of the spread.
