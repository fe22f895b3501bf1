* lo_limiter with no wiring capacitance on LON_D
.subckt lo_limiter LOP LON LOP_D LON_D VDD VSS
Rw0 LOP_D__t0 LOP_D__n0 8.5
Cw0 LOP_D__n0 VSS 2.5f
Cw1 LOP_D__t0 VDD 1.25e-15
Cw5 LOP_D__t0 LOP_D__n0 3f
.ends lo_limiter
