* cusp-gain: the whole amplifier with its bench load and DC-coupled input
* sources (0.9 V through 50 Ohm per side); benches add the signal on vsig
* (differential, floating between inps and inns) and the supply.
Xdut vdd 0 inp inn outp outn vc vref vcm cusp_gain
Cl1 outp 0 1p
Cl2 outn 0 1p
Vicm inns 0 {vin_cm}
Rsp inps inp {rsrc_in}
Rsn inns inn {rsrc_in}
