tail_headroom: output current ratio of the LO limiter's tail mirror at its lowest drain voltage
* The input is fed 68 uA from an ideal source and the output is held at
* 0.2 V, just under the lowest tail node of the limiter over the seven
* corners of the full form (the converter tails at ss_cold). The mirror
* sinks current, so ngspice reports i(vout) as negative.

x1 iin out 0 lo_limiter_tail
iin vdd iin 68u
vsupply vdd 0 {vdd}
vout out 0 0.2

.control
op
let ratio_error = abs(-i(vout) / (3 * @iin[dc]) - 1) * 100
echo "ratio_error_pct = $&ratio_error"
.endc
.end
