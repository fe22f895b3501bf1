* ring_mixer, extracted without capacitance
.subckt ring_mixer RFP RFN IFP IFN LOP_D LON_D VSS
X0 RFP__t0 LOP_D__t0 IFP__t0 VSS sg13_lv_nmos w=2.5u l=0.13u
X1 IFN__t0 LON_D__t0 RFN__t0 VSS sg13_lv_nmos w=2.5u l=0.13u
Rw0 IFP__t0 IFP 20.1
.ends ring_mixer
