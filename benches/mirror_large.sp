mirror_large: output current ratio of the large cascode mirror
* The input is fed 100 uA from an ideal source and the output is held at
* half the supply. The mirror sinks current, so it leaves vout's positive
* terminal and ngspice reports i(vout) as negative.

x1 iin out 0 cascode_mirror_large
iin vdd iin 100u
vsupply vdd 0 {vdd}
vout out 0 {vdd/2}

.control
op
let ratio_error = abs(-i(vout) / (3 * @iin[dc]) - 1) * 100
echo "ratio_error_pct = $&ratio_error"
.endc
.end
