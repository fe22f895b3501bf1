* ring_mixer, LO to IF common coupling 0.98 fF
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP__n0 VSS 2f
Cw1 IFN__n0 VSS 2f
Cw2 RFP__n0 VSS 2f
Cw3 RFN__n0 VSS 2f
Cw4 LOP_D__n0 VSS 2f
Cw5 LON_D__n0 VSS 2f
Cw6 LOP_D__n1 IFP__n1 0.49f
Cw7 LON_D__n1 IFP__n1 0.49f
Cw8 IFN__n1 VSS 0.98f
.ends ring_mixer
