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
