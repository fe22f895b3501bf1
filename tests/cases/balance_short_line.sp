* ring_mixer, capacitor with one node
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
Cw1 IFN 2f
Cw2 RFP VSS 2f
.ends ring_mixer
