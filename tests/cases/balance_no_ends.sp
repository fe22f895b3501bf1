* ring_mixer, no .ends
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
Cw1 IFN VSS 2f
Cw2 RFP VSS 2f
Cw3 RFN VSS 2f
Cw4 LOP_D VSS 2f
Cw5 LON_D VSS 2f
