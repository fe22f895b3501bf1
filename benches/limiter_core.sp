limiter_core: LO limiter driving the ring mixer's switch gates
* A 1 GHz sine of 100 mV peak differential, AC-coupled through 10 pF, drives
* the limiter, whose outputs drive the gates of the ring mixer. The mixer's RF
* pins see 50 ohm, its IF pins 100 fF, and there is no RF. The record runs from
* 19.5 ns to 30.5 ns, so that the ten LO periods from 20 ns to 30 ns used for
* the LO leakage at IF have margin on both sides. The 5 ps step limit with the
* default tolerances gives that leakage within 0.01 dB of reltol=1e-5 with a
* 2 ps limit, at less than half the run time.
.param flo=1g alo=0.05

xlim lop lon lop_d lon_d vdd 0 lo_limiter
xmix rfp rfn ifp ifn lop_d lon_d 0 ring_mixer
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
tran 2p 30.5n 19.5n 5p
wrdata limiter.txt v(lop_d) v(lon_d) i(vdd) v(lop) v(lon) v(ifp) v(ifn)
.endc
.end
