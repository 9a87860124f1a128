# noise: 128 nV/rtHz at tt against 30 (attempts)

Runs: the noise bench at tt (schematic, .noise at 1 MHz, gsel 1), with its
contributions by device group from meas/noise.py.

**Attempt 1 (analysis and fix of the largest term).** First cut: 128 nV/rtHz.
Groups (input-referred): attenuator 97 (nearly all cg_ota2's first stage: the
fold PMOS sources, the CMFB halves, the 4u/2u pair), TIA OTA 64, driver OTA
43, cg_vi 24. Cause: a noise voltage en at the virtual grounds drives a
current 2 en/(R1 + R2) into the TIA, which against the signal current reads
as 2 en kS x/(1 - x), about 1.2 en at x = 0.163: the attenuator OTA's input
noise is the amplifier's input noise, and a folded stage with a 0.1 mS pair
under 20 uA PMOS sources has about 60 nV/rtHz. The plan's budget does not
list this term. Fix: the OTAs' pairs are 40u/1u in weak inversion (gm 0.27 mS
at the same 10 uA), Cc scaled with gm (attenuator 2.4 pF, TIA 3.6 pF, driver
0.34 pF), the outer CM loops slowed to keep their margin (25 pF).
Result: 66 nV/rtHz at tt (attenuator 47, TIA 27, cg_vi 24, driver 18).

**Still open.** The next terms are the fold sources (their gm against the
pair's), the CMFB halves that draw from the fold nodes, and cg_vi's PMOS
sources and tails (24 nV: the headroom-limited sources of D5). Reaching 30
needs about 4x less noise power from each OTA, i.e. a pair of several mS and
degenerated fold sources, at a current the 1.2 mA supply row does not leave
(1.06 mA now). Attempts 2 and 3 are not made yet; the row stands in
signoff/pending with the best figure.
