* ring_mixer, few nets, after a limiter with caps of its own
.subckt lo_limiter IN OUT IFP VSS
Cw0 IFP__n0 VSS 50f
.ends lo_limiter

.subckt ring_mixer RFP RFN IFP IFN
+ LOP_D LON_D VSS
X0 RFP__t0 LOP_D__t0 IFP__t0 VSS sg13_lv_nmos w=2.5u l=0.13u
X1 IFN__t0 VSS cap_cmim l=9.2u w=9.2u
Rw0 IFP__t0 IFP__n0 12.5
Cw0 LOP_D__n0 IFP__n0 0.4f
Cw1 LOP_D__n1 IFP__t0 0.35e-15
Cw2 LON_D__n0 IFP__n0 3e-4p
Cw3 LOP_D__n0 IFN 1e-16
Cw4 LON_D__n0 IFN__n1 0.25f
Cw5 IFP__n0 VSS 2f
Cw6 IFN__n1 VSS 1.5f
Cw7 IFP__t0 IFN__n1 0.6f
Cw8 rfp__n3 vss 1.2f
Cw9 RFN__n2 net_4_2_n3_75 0.9f
Cw10 net_4_2_n3_75 VSS 0.05f
Cw11 LOP_D__n0 VSS 0.8f
* the next capacitor continues on a second line
Cw12 LON_D__n0
+ VSS 0.7f
Cw13 IFP__n0 IFP__t0 3f
Cw14 RFP__n1 RFN__n2 0.2f
.ends ring_mixer
