limiter_core: LO limiter driving the ring mixer's switch gates
* A 1 GHz sine of 100 mV peak differential, AC-coupled through 10 pF, drives
* the limiter, whose outputs drive the gates of the ring mixer. The mixer's RF
* pins see 50 ohm, its IF pins 100 fF, and there is no RF. The record runs
* from 19.5 ns to 26 ns. The six LO periods from 20 ns to 26 ns start about
* twelve time constants (1.7 ns each) of the limiter's coupling capacitors
* after the operating point, when the LO period at the drive nets has settled
* within 0.1 %. The step limit is 10 ps. At tt on the extracted limiter it
* gave the duty cycle within 0.03 % of a 5 ps limit and of reltol=1e-5 with
* a 2 ps limit.
.param flo=1g alo=0.05

xlim lop lon lop_d lon_d vdd 0 lo_limiter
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
