# ctrl: buffer and replica loops lost margin after the second-stage change

Failure (stb_ctrl, schematic): with A3's sink XM3G (~60 uS) in place of the PMOS pass
(several hundred uS) and XM4G at the mirror level (70 uS instead of 120 uS), both with
the earlier 20 pF Miller capacitors, margins fell to buffer 58.5/44.7 deg and replica
83.6/40.3 deg at tt (gsel 0/1); at ss_cold gsel 1, buffer 31.6 and replica 51.1 deg.
Cause: lower second-stage gm puts the A and vg poles lower, and at gsel 1 (small x,
cells near weak inversion) the replica loop gain is 5x higher, so the two loops,
which share the replica, crossed within 1.4x of each other at ss_cold. A larger
nulling resistor alone raised the crossings and made gsel 1 worse (Rz4 117 kOhm:
replica 12 deg).
Fix: XC4 40 pF (163 um square) and XC3 38 pF (160 um square), both nulling resistors
~39 kOhm. Result: every loop 65.7-95 deg at tt, ss_cold, ss_hot, ff_hot and the
crossing ss/-40 C/1.08 V/res bcs, gsel 0 and 1 (lowest: replica at gsel 1, 66.6 deg
ss_cold, 65.7 deg crossing).
Cost: cap_cmim now ~72,000 um2 in the block (about 108 pF, over the devices).
Not run: a transient kick at the corners with these values.
Run: signoff sim stb_ctrl --at gsel=0,1 at the four corners; the crossing from a
scratch corner.
