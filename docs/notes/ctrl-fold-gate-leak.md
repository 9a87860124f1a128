# ctrl: gate leakage of the mirror gates unbalanced the folds at ff_hot

Failure (operating point, ff_hot, vc 0.5): B sat 0.22 mV above vtm with o4 within
5 mV of m4a. The branch currents showed 3.2 nA more in the diode-side PMOS cascode
than in the output side: the gate tunnelling current of the two bottom-mirror gates
on m4a (0.52 V, 85 C, ff) was drawn from the diode side only, while o4 fed one small
gate. In the fold each nA of such imbalance comes back ~3x at the pair (the PMOS
cascode's gm Rt is only ~0.5), 10 nA in all against a pair gm of 47 uS.
Fix: one gate dummy of the mirror unit (3/48, drain = source = vss) on o3 and on
o4. Two dummies over-corrected (B -0.11 mV, A +0.48 mV): a dummy with its whole
channel at 0 V leaks more than a mirror device with its drain at 0.36 V.
Result at ff_hot: B - vtm 0.05-0.08 mV; tt, ss_cold unchanged within 0.01 mV.
Run: operating points at ff_hot and tt (ngspice, schematic, device currents printed).
