* cusp-gain: initial guesses for the operating point (.nodeset) of the AC and noise
* benches: the loops' levels (vt = vdd - 0.25 V; virtual grounds, ip/in, summing nodes
* and TIA outputs at vt; the driver's inputs between vt and vcm; outputs at vcm. With
* no guess, gmin stepping sometimes settled one point of an 81-point sweep in a
* latched state of a CM loop (docs/notes/op-guess.md). A nodeset only starts the
* Newton iteration; the solution is still the circuit's.
.nodeset v(xdut.vt)={vdd-0.25} v(xdut.ip)={vdd-0.25} v(xdut.in)={vdd-0.25}
+ v(xdut.vgp)={vdd-0.25} v(xdut.vgn)={vdd-0.25}
+ v(xdut.iop)={vdd-0.25} v(xdut.ion)={vdd-0.25}
+ v(xdut.xout.tp)={vdd-0.25} v(xdut.xout.tn)={vdd-0.25}
+ v(xdut.xout.dp)={vdd-0.25-(vdd-0.85)/8} v(xdut.xout.dn)={vdd-0.25-(vdd-0.85)/8}
+ v(outp)=0.6 v(outn)=0.6
