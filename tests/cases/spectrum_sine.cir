wrdata formats of a two-tone record
va a 0 sin(0.1 0.25 10meg)
vb b 0 sin(-0.2 0.05 20meg)
ra a 0 1k
rb b 0 1k
.control
tran 0.1n 500n
wrdata paired.txt v(a) v(b)
set wr_vecnames
wrdata paired_names.txt v(a) v(b)
set wr_singlescale
wrdata single_names.txt v(a) v(b)
unset wr_vecnames
wrdata single.txt v(a) v(b)
.endc
.end
