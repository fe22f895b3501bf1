cmim_large: unit capacitances of the large MIM array
* Every top plate is driven with the same 1 V AC, so the coupling between top
* plates carries no current and each source sees only its own unit to B.
* The top plates sit at vdd DC, which is the largest bias across a unit in the
* block. ngspice's i(v) flows into the positive node, so a unit takes -i(v).

xa t1 t2 t3 t4 t5 t6 t7 t8 0 cmim_array_large
v1 t1 0 dc {vdd} ac 1
v2 t2 0 dc {vdd} ac 1
v3 t3 0 dc {vdd} ac 1
v4 t4 0 dc {vdd} ac 1
v5 t5 0 dc {vdd} ac 1
v6 t6 0 dc {vdd} ac 1
v7 t7 0 dc {vdd} ac 1
v8 t8 0 dc {vdd} ac 1

.control
ac lin 1 10meg 10meg
let c1 = -imag(i(v1)) / (2 * pi * frequency)
let c2 = -imag(i(v2)) / (2 * pi * frequency)
let c3 = -imag(i(v3)) / (2 * pi * frequency)
let c4 = -imag(i(v4)) / (2 * pi * frequency)
let c5 = -imag(i(v5)) / (2 * pi * frequency)
let c6 = -imag(i(v6)) / (2 * pi * frequency)
let c7 = -imag(i(v7)) / (2 * pi * frequency)
let c8 = -imag(i(v8)) / (2 * pi * frequency)
echo "unit_1 = $&c1" > units.txt
echo "unit_2 = $&c2" >> units.txt
echo "unit_3 = $&c3" >> units.txt
echo "unit_4 = $&c4" >> units.txt
echo "unit_5 = $&c5" >> units.txt
echo "unit_6 = $&c6" >> units.txt
echo "unit_7 = $&c7" >> units.txt
echo "unit_8 = $&c8" >> units.txt
.endc
.end
