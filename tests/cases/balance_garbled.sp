* ring_mixer, unparsed capacitor value
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
Cw1 IFN VSS 1.2.3f
Cw2 RFP VSS 2f
.ends ring_mixer
