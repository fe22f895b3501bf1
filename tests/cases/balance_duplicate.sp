* ring_mixer, defined twice
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
.ends ring_mixer
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFN VSS 2f
.ends ring_mixer
