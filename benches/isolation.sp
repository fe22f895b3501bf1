isolation: the block with the LO alone, IF leakage at the LO frequency
* A 1 GHz sine of 100 mV peak differential, AC-coupled through 10 pF, drives
* LOP and LON. The RF pins see 50 ohm per side through 20 pF and no signal,
* and the IF pins 100 fF each. The transient starts from the operating point
* and is recorded from 89 ns; the 20 LO periods from 90 ns to 110 ns start
* after more than ten time constants of the RF coupling (7.7 ns each, printed
* by okelay.blocks.ring_mixer_sizing), and the post script refuses a window in
* which the RF pins' differential DC moves by more than 7.9 uV. Steps are at
* most 5 ps, at reltol 1e-5.
.param flo=1g alo=0.05
.options reltol=1e-5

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
tran 5p 110n 89n 5p
wrdata isolation.txt v(lop) v(lon) v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
