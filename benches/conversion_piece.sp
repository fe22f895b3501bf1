conversion_piece: the conversion deck's lower level cut to 20 ns, for timing netlists
* The circuit, sources, tolerance and step are those of the conversion deck.
* Only the lower level runs, from the operating point to 20 ns. The figure
* that matters is the run's time on one thread, so that two netlists of the
* block can be timed side by side on one machine. The swing of each IF pin
* in the last 10 ns is printed as a check that the run did mix.
.param flo=1g alo=0.05 frf1=1.01g frf2=1.013333333333g emf=0.0372
.options reltol=1e-5

xdut lop lon rfp rfn ifp ifn vdd 0 rx_mixer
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
tran 2p 20n 0 2p
meas tran ifp_pp_v pp v(ifp) from=10n to=20n
meas tran ifn_pp_v pp v(ifn) from=10n to=20n
.endc
.end
