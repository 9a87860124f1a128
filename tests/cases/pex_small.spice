* two strips with their bodies, as Magic writes them through signoff
.subckt cell a b c vss
X0 a m vss rppd l=10u w=1u b=0
X1 m b vss rppd l=10u w=1u b=0
X2 c vss vss sg13_lv_nmos w=1u l=1u
Cw0 body0 vss 4e-15
Cw1 body0 a 2e-16
Cw2 body0 m 2e-16
Cw3 body1 m 3e-16
Cw4 body1 b 3e-16
Cw5 body1 c 2e-15
Cw6 a c 1.5e-15
Cw7 b c 4e-16
Cw8 c vss 1e-15
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
.ends cell
