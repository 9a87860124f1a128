# cg_ota2: the virtual grounds stopped being virtual above 1 MHz (bw 1.2-3.8 MHz)

**Seen.** bw at tt (schematic, whole circuit, first cuts): 1.2 MHz, then
3.8 MHz. The attenuator's virtual-ground DM voltage grew to 30 % of the ip/in
swing at 1 MHz.

**Cause.** Plain Miller compensation with Rz into the 1-1.5 pF that the R1
cells' channel capacitance puts on each virtual ground: 6.6 MHz of unity-gain
bandwidth at 64 deg, and the driver with Go = 7 around it at 4 MHz.

**Fix.** Indirect compensation (Cc from each output to its own fold node, the
cascode's low-impedance source): about 27 MHz at 64 deg into 1.5 pF with the
same currents; the driver got its own Cc of 0.12 pF (cg_drv). With the loop
polarity fix in out-loop-polarity.md, bw is 14.5 MHz at tt.

## The ss_hot corner (row still missed: 9.06 MHz)

Sign-off run of 2026-12-24: bw 27-30 MHz at tt, ss_cold and ff_hot, 9.06 MHz
at ss_hot. Attempts, each a bw run at ss_hot and stb runs at four corners
(schematic, scratch copies):

1. Indirect compensation (above): 3.8 -> 14.5 MHz at tt; at ss_hot the row
   stayed below 10 MHz.
2. Smaller Cc in the attenuator's OTA (cw 40u -> 35u, 32u): bw at ss_hot 9.02
   and 8.97 MHz, and stb_att fell to 55.3 and 49.2 deg. A node-by-node AC run
   at ss_hot shows why: the TIA's summing nodes, not the virtual grounds, lose
   their hold first (the TIA loop gain is about 70 at 100 kHz and crosses near
   7 MHz).
3. Smaller Cc in the TIA's OTA (cw 49u -> 40u, 36u): bw at ss_hot 20.9 and 24.4
   MHz, but the TIA's DM loop fell to 32 and -5 deg at tt, gsel 0: the extra
   bandwidth is peaking. Not taken.

Next: a TIA OTA with more gm in its second stage (its output carries RF's
current and the driver's Rin at 31 uA of bias), so that its loop can cross
higher with margin. Until then the row stands in signoff/pending.
