* budget test cell with a device short of terminals
.subckt lo_limiter_fast LOP LON LOP_D LON_D VDD VSS
XN1 mid LOP VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
