conversion_cells: the conversion deck on the block's two cells side by side
* The extracted limiter drives the extracted mixer, each from its own
* netlist, with the sources, loads, tones, levels, tolerance and step of the
* conversion deck, so that the two decks differ only in the top cell's
* wiring between the cells and its supply nets. A 1 GHz sine of 100 mV peak
* differential, AC-coupled through 10 pF, drives LOP and LON. RF comes from 50 ohm per side through 20 pF, two tones at
* 1.01 GHz and 1.013333 GHz, whose IF products at 10 and 13.33 MHz put both
* IM3 products (6.67 and 16.67 MHz) off every second-order bin of a 300 ns
* window. The IF pins see 100 fF each. Each level runs from the operating
* point for 40 ns of settling and the 300 ns window, recorded from 39 ns, at
* reltol 1e-5 with steps of at most 2 ps. At tt on the capacitance-only
* netlist, steps of 5 ps moved the intercept from the lower level by 0.55 dB,
* more than the 0.5 dB that a faster setting may move it.
.param flo=1g alo=0.05 frf1=1.01g frf2=1.013333333333g emf=0.0372
.options reltol=1e-5

xlim lop lon lop_d lon_d vdd 0 lo_limiter
xmix rfp rfn ifp ifn lop_d lon_d 0 vdd ring_mixer
cifp ifp 0 100f
cifn ifn 0 100f

vdd vdd 0 {vdd}
vlop slop 0 sin(0 {alo} {flo})
vlon slon 0 sin(0 {-alo} {flo})
cclop slop lop 10p
cclon slon lon 10p

vp1 p1 0 sin(0 {emf/2} {frf1})
vp2 sp p1 sin(0 {emf/2} {frf2})
vn1 n1 0 sin(0 {-emf/2} {frf1})
vn2 sn n1 sin(0 {-emf/2} {frf2})
rsp sp cp 50
rsn sn cn 50
ccp cp rfp 20p
ccn cn rfn 20p

.control
set wr_singlescale
set wr_vecnames
tran 2p 340n 39n 2p
wrdata low.txt v(rfp) v(rfn) v(ifp) v(ifn) v(sp) v(sn)
alterparam emf=0.11764
reset
tran 2p 340n 39n 2p
wrdata high.txt v(rfp) v(rfn) v(ifp) v(ifn) v(sp) v(sn)
.endc
.end
