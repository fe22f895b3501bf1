rppd_small: resistance of every unit of the array
* Every unit is driven at the same voltage, a twelfth of the supply (0.1 V at
* 1.2 V), so no current flows between units.
.param vr={vdd/12}

x1 a1 0 a2 0 0 rppd_array_small
v1 a1 0 {vr}
v2 a2 0 {vr}

.control
op
let r1 = v(a1) / -i(v1)
let r2 = v(a2) / -i(v2)
echo "unit_1 = $&r1" > units.txt
echo "unit_2 = $&r2" >> units.txt
.endc
.end
