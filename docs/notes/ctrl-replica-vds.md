# ctrl: replica conductance against a cell at low x (D4) - open

Failure (ctrl_x, schematic): at x = 0.15 the replica's large-signal conductance
(I_c over its 41.7 mV) reads above the test cell's small-signal conductance at vt:
+1.46% tt, +1.64% ss_cold, +1.15% ss_hot, +3.33% ff_hot, +1.14% ss/-40 C/res bcs.
At x = 0.88: +0.18, +0.003, +0.07, +0.86, -0.02%. D4 asks for 1%.
Cause: near x = 0.15 the cells are in weak/moderate inversion, where channel
conductance rises roughly exponentially along the channel; over a Vds of
41.7 mV (about 1.2 n Ut) I/Vds exceeds g(vt), as sinh(u)/u with u = Vds/(2 n Ut).
Hot and fast is deepest in weak inversion. It is the largest single term of
x_err_pct (1.57% tt, pin-referred).
Not fixed in this block: the error scales with Vds0 squared. Vds0 = 21 mV
(Rb = Ru/2, Rc = 12 Ru, same x) would cut it to ~0.4% (0.8% ff_hot) but double
the weight of the sensing offsets (0.15 mV -> 0.7% of x). That trade belongs to
the plan (D4), so it is left to the plan.

Update (current revision, vt = vdd - 0.25 V, 5-unit replica, offsets fixed): at x = 0.15
the replica reads +1.51 % tt, +2.44 % ss_cold, +1.29 % ss_hot, +1.23 % ff_hot, +1.77 %
ss/-40 C/res bcs above the test cell; at x = 0.88 +0.09, +0.04, +0.02, +0.27, +0.01 %.
It is now the whole of x_err_pct at vc = 0.15: 1.39 % tt, 2.46 % ss_cold, 1.39 % ss_hot,
0.72 % ff_hot, 1.82 % crossing; x is within 1 % from vc = 0.20 V (tt, ss_hot), 0.25 V
(crossing) and 0.30 V (ss_cold), and over the whole range at ff_hot. Still open (D4).
Run: ctrl_x at the four corners and the crossing (schematic).
