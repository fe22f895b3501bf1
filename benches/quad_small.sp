quad_small: on-resistance of the four switches
* Two copies of the quad, each driven on one RF pin with the other pins held
* at 0 V, so that every IF source current belongs to exactly one switch.
.param vds=10m

xa rfp_a 0 ifp_a ifn_a gate gate 0 switch_quad_small
xb 0 rfn_b ifp_b ifn_b gate gate 0 switch_quad_small
vgate gate 0 {vdd}
vrfa rfp_a 0 {vds}
vrfb rfn_b 0 {vds}
vifpa ifp_a 0 0
vifna ifn_a 0 0
vifpb ifp_b 0 0
vifnb ifn_b 0 0

.control
op
let ron_m1 = v(rfp_a) / i(vifpa)
let ron_m2 = v(rfp_a) / i(vifna)
let ron_m3 = v(rfn_b) / i(vifpb)
let ron_m4 = v(rfn_b) / i(vifnb)
echo "ron_m1 = $&ron_m1" > ron.txt
echo "ron_m2 = $&ron_m2" >> ron.txt
echo "ron_m3 = $&ron_m3" >> ron.txt
echo "ron_m4 = $&ron_m4" >> ron.txt
.endc
.end
