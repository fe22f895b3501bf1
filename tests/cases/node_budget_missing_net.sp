* extracted limiter with no wiring on g2p
.subckt lo_limiter LOP LON LOP_D LON_D VDD VSS
X0 s1p__t0 LOP VSS VSS sg13_lv_nmos w=4u l=0.13u
Rw0 s1p__t0 s1p__n0 12.5
Cw0 s1p__n0 VSS 4f
Cw4 s1p__t0 s1p__n0 9f
.ends lo_limiter
