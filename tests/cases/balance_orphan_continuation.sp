* ring_mixer, continuation line with no line before it
+ LOP_D LON_D VSS
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
Cw0 IFP VSS 2f
.ends ring_mixer
