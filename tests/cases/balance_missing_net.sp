* ring_mixer, no capacitor from LON_D to another net
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
X0 RFP__t0 LON_D__t0 IFP__t0 VSS sg13_lv_nmos w=2.5u l=0.13u
Rw0 LON_D__t0 LON_D 20.1
Cw0 IFP VSS 2f
Cw1 IFN VSS 2f
Cw2 RFP VSS 2f
Cw3 RFN VSS 2f
Cw4 LOP_D VSS 2f
Cw5 LOP_D__n0 LON_D__n1 0f
Cw6 LON_D__n0 LON_D__n1 1f
.ends ring_mixer
