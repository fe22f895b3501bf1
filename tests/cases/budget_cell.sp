* budget test cell: two inverters and a bias resistor around one inner net each
.subckt lo_limiter_fast LOP LON LOP_D LON_D VDD VSS
XRB vcm LOP VSS rppd w=0.5u l=20u b=0
XRV vcm VSS VSS rppd w=0.5u l=52u b=0
XN1 mid LOP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP1 mid LOP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XC1 mid LOP_D cap_cmim w=8u l=8u
XN2 LON_D mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
.subckt other A B
XN9 inner A B B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
