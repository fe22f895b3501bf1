* extracted limiter with s1p just over its 10 fF budget
.subckt lo_limiter LOP LON LOP_D LON_D VDD VSS
X0 s1p__t0 LOP VSS VSS sg13_lv_nmos w=4u l=0.13u
Rw0 s1p__t0 s1p__n0 12.5
Cw0 s1p__n0 VSS 7.501f
Cw1 s1p__t0 g2p 2.5f
Cw2 g2p VDD 3e-15
* the next capacitor continues on a second line
Cw3 g2p__n1
+ LOP 1.5f
Cw4 s1p__t0 s1p__n0 9f
.ends lo_limiter
