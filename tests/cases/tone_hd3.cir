thd case: a 1 MHz tone of 0.2 V through v - c v^3 (third harmonic -46.0 dBc)
* c A^2 = 0.01975 with A = 0.2 V: HD3 / fundamental = (c A^3 / 4) / (A - 3 c A^3 / 4)
* = 10^(-46/20). Written by ngspice into the folder it runs in as thd.raw (binary), with
* the simulator's own time points. Read by tests/test_post.py.
V1 vin 0 sin(0 0.2 1meg)
B1 vout 0 V = v(vin) - 0.49375 * v(vin) * v(vin) * v(vin)
R1 vout 0 1k
.control
set num_threads=1
tran 5n 12u
write thd.raw v(vin) v(vout)
.endc
.end
