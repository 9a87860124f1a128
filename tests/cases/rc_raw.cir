raw-file reader case: an RC low-pass of 1 kOhm and 12.732 pF (corner 12.5 MHz)
* Written by ngspice into the folder it runs in: binary and ASCII, real and complex,
* and one binary file holding two plots. Read by tests/test_raw.py.
V1 in 0 dc 0 ac 1 sin(0 0.5 1meg)
R1 in out 1k
C1 out 0 12.732p
.control
set num_threads=1
tran 10n 3u
write rc_tran.raw v(in) v(out)
ac dec 20 1k 1g
write rc_ac.raw v(out)
write rc_two.raw tran1.v(out) ac1.v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
setplot tran1
write rc_tran_ascii.raw v(in) v(out)
.endc
.end
