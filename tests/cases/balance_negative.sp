* ring_mixer, negative capacitor
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
Cw1 IFN VSS -2f
Cw2 RFP VSS 2f
.ends ring_mixer
