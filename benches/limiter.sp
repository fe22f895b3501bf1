limiter: the block with the LO alone, duty cycle and supply current
* A 1 GHz sine of 100 mV peak differential, AC-coupled through 10 pF, drives
* LOP and LON, and the limiter drives the switches of the block's mixer. The
* RF pins see 50 ohm per side through 20 pF and no signal, the IF pins 100 fF
* each. As in limiter_core, the record runs from 19.5 ns to 26 ns, and the
* six LO periods from 20 ns to 26 ns start about twelve time constants of the
* limiter's input coupling after the operating point. Steps are at most
* 10 ps. The drive nets are probed at the labels LOP_D and LON_D of the top
* cell.
.param flo=1g alo=0.05

xdut lop lon rfp rfn ifp ifn vdd 0 rx_mixer
cifp ifp 0 100f
cifn ifn 0 100f

vdd vdd 0 {vdd}
vlop slop 0 sin(0 {alo} {flo})
vlon slon 0 sin(0 {-alo} {flo})
cclop slop lop 10p
cclon slon lon 10p

rsp 0 cp 50
rsn 0 cn 50
ccp cp rfp 20p
ccn cn rfn 20p

.control
set wr_singlescale
set wr_vecnames
tran 2p 26n 19.5n 10p
wrdata limiter.txt v(xdut.lop_d) v(xdut.lon_d) i(vdd)
.endc
.end
