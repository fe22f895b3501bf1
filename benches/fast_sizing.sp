fast_sizing: second limiter with its wiring budget, driving the ring mixer's switch gates
* The limiter is the schematic with a capacitor of its wiring budget (or a
* multiple of it) from every inner net to VSS, which okelay.measure.budget
* adds before the run. Stimulus, load, record and window are those of
* limiter_core: a 1 GHz sine of 100 mV peak differential through 10 pF, the
* mixer's RF pins at 50 ohm and its IF pins at 100 fF, six LO periods from
* 20 ns to 26 ns judged, steps of at most 10 ps.
.param flo=1g alo=0.05

xlim lop lon lop_d lon_d vdd 0 lo_limiter_fast
xmix rfp rfn ifp ifn lop_d lon_d 0 vdd ring_mixer
rrfp rfp 0 50
rrfn rfn 0 50
cifp ifp 0 100f
cifn ifn 0 100f

vdd vdd 0 {vdd}
vlop slop 0 sin(0 {alo} {flo})
vlon slon 0 sin(0 {-alo} {flo})
cclop slop lop 10p
cclon slon lon 10p

.control
set wr_singlescale
set wr_vecnames
tran 2p 26n 19.5n 10p
wrdata limiter.txt v(lop_d) v(lon_d) i(vdd)
.endc
.end
