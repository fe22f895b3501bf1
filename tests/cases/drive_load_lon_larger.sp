* lo_limiter with LON_D the more loaded drive net
.subckt ring_mixer LOP_D LON_D VSS
Cw0 LOP_D__n0 VSS 50f
.ends ring_mixer

.subckt lo_limiter LOP LON LOP_D LON_D VDD VSS
X0 LON_D__t0 dp__t0 VSS VSS sg13_lv_nmos w=5u l=0.13u
Rw0 LOP_D__t0 LOP_D__n0 8.5
Cw0 LOP_D__n0 VSS 2.2f
Cw1 LOP_D__t0 VDD 1.25e-15
Cw2 LON_D__n0 VSS 2.4f
* the next capacitor continues on a second line
Cw3 LON_D__n1
+ VDD 1.3f
Cw4 LOP_D__n0 LON_D__n1 0.4f
Cw5 LOP_D__t0 LOP_D__n0 3f
Cw6 dp__t0 LON_D__t0 0.05p
.ends lo_limiter
