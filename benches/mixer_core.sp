mixer_core: ring mixer with an ideal LO
* The LO is an ideal complementary square wave from 0 V to vdd with 30 ps
* edges, so that the mixer core is measured before the limiter exists. RF comes
* from 50 ohm per side through 10 nF, two tones 10 dB apart in two runs, then a
* third run with the LO alone. Every record covers 40 ns of settling and a
* coherent 400 ns window (400 LO, 4 and 5 IF cycles).
.param flo=1g frf1=1.01g frf2=1.0125g edge=30p
.param emf=0.0372
.options reltol=1e-5

xdut rfp rfn ifp ifn lop lon 0 vdd ring_mixer
vdd vdd 0 {vdd}
cifp ifp 0 100f
cifn ifn 0 100f

vlop lop 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/flo-edge} {1/flo})
vlon lon 0 pulse({vdd} 0 0 {edge} {edge} {0.5/flo-edge} {1/flo})

vp1 p1 0 sin(0 {emf/2} {frf1})
vp2 sp p1 sin(0 {emf/2} {frf2})
vn1 n1 0 sin(0 {-emf/2} {frf1})
vn2 sn n1 sin(0 {-emf/2} {frf2})
rsp sp cp 50
rsn sn cn 50
ccp cp rfp 10n
ccn cn rfn 10n

.control
set wr_singlescale
set wr_vecnames
tran 2p 441n 39n 2p
wrdata low.txt v(rfp) v(rfn) v(ifp) v(ifn) v(sp) v(sn)
alterparam emf=0.11764
reset
tran 2p 441n 39n 2p
wrdata high.txt v(rfp) v(rfn) v(ifp) v(ifn) v(sp) v(sn)
alterparam emf=0
reset
tran 2p 441n 39n 2p
wrdata lo.txt v(lop) v(lon) v(ifp) v(ifn)
.endc
.end
