fast_tails: headroom of every tail device of the second limiter
* Operating point with the LO absent and the wiring budget added. Each tail
* device prints Vds - Vdsat, which must be at least 50 mV at every corner.
xlim lop lon lop_d lon_d vdd 0 lo_limiter_fast
xmix rfp rfn ifp ifn lop_d lon_d 0 vdd ring_mixer
rrfp rfp 0 50
rrfn rfn 0 50
cifp ifp 0 100f
cifn ifn 0 100f

vdd vdd 0 {vdd}
clop lop 0 10p
clon lon 0 10p

.control
op
let margin_xt1_0 = @n.xlim.xt1_0.nsg13_lv_nmos[vds] - @n.xlim.xt1_0.nsg13_lv_nmos[vdss]
let margin_xt1_1 = @n.xlim.xt1_1.nsg13_lv_nmos[vds] - @n.xlim.xt1_1.nsg13_lv_nmos[vdss]
let margin_xt1_2 = @n.xlim.xt1_2.nsg13_lv_nmos[vds] - @n.xlim.xt1_2.nsg13_lv_nmos[vdss]
let margin_xt2_0 = @n.xlim.xt2_0.nsg13_lv_nmos[vds] - @n.xlim.xt2_0.nsg13_lv_nmos[vdss]
let margin_xt2_1 = @n.xlim.xt2_1.nsg13_lv_nmos[vds] - @n.xlim.xt2_1.nsg13_lv_nmos[vdss]
let margin_xt2_2 = @n.xlim.xt2_2.nsg13_lv_nmos[vds] - @n.xlim.xt2_2.nsg13_lv_nmos[vdss]
let margin_xt3_0 = @n.xlim.xt3_0.nsg13_lv_nmos[vds] - @n.xlim.xt3_0.nsg13_lv_nmos[vdss]
let margin_xt3_1 = @n.xlim.xt3_1.nsg13_lv_nmos[vds] - @n.xlim.xt3_1.nsg13_lv_nmos[vdss]
let margin_xt3_2 = @n.xlim.xt3_2.nsg13_lv_nmos[vds] - @n.xlim.xt3_2.nsg13_lv_nmos[vdss]
echo "margin_xt1_0 = $&margin_xt1_0" >> tails.txt
echo "margin_xt1_1 = $&margin_xt1_1" >> tails.txt
echo "margin_xt1_2 = $&margin_xt1_2" >> tails.txt
echo "margin_xt2_0 = $&margin_xt2_0" >> tails.txt
echo "margin_xt2_1 = $&margin_xt2_1" >> tails.txt
echo "margin_xt2_2 = $&margin_xt2_2" >> tails.txt
echo "margin_xt3_0 = $&margin_xt3_0" >> tails.txt
echo "margin_xt3_1 = $&margin_xt3_1" >> tails.txt
echo "margin_xt3_2 = $&margin_xt3_2" >> tails.txt
.endc
.end
