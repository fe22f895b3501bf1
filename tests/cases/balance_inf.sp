* ring_mixer, infinite capacitor
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
Cw1 IFN VSS inf
Cw2 RFP VSS 2f
.ends ring_mixer
