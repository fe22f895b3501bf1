* ring_mixer, IF pair totals 1.02 fF apart
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP__n0 VSS 3.02f
Cw1 IFN__n0 VSS 2f
Cw2 RFP__n0 VSS 2f
Cw3 RFN__n0 VSS 2f
Cw4 LOP_D__n0 VSS 2f
Cw5 LON_D__n0 VSS 2f
.ends ring_mixer
