pair_large: systematic input offset of diff_pair_large
* Ideal tail and loads, so that only the layout can unbalance the pair.
.param vcm=0.75 itail=150u rload=4k

xdut da db ga gb s 0 diff_pair_large
vsupply vdd 0 {vdd}
rla vdd da {rload}
rlb vdd db {rload}
itail s 0 {itail}
vcm gb 0 {vcm}
vd ga gb 0

.control
dc vd -5m 5m 10u
meas dc vos when v(da)=v(db)
let offset_mv = abs(vos) * 1000
print offset_mv
.endc
.end
