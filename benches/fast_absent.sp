fast_absent: second limiter with its wiring budget and no LO
* The circuit of fast_sizing with both LO sources held at 0 V from the start.
* The transient starts from the operating point, with no initial condition or
* pulse to push the limiter off it, and runs to 40 ns with a 20 ps step
* limit. The window from 20 ns to 40 ns is judged.
xlim lop lon lop_d lon_d vdd 0 lo_limiter_fast
xmix rfp rfn ifp ifn lop_d lon_d 0 vdd ring_mixer
rrfp rfp 0 50
rrfn rfn 0 50
cifp ifp 0 100f
cifn ifn 0 100f

vdd vdd 0 {vdd}
vlop slop 0 0
vlon slon 0 0
cclop slop lop 10p
cclon slon lon 10p

.control
set wr_singlescale
set wr_vecnames
tran 20p 40n 0 20p
wrdata lo_absent.txt v(lop_d) v(lon_d)
.endc
.end
