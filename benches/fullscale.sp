dabtrim fullscale: comparator pulses at 90% of full scale
.include full_loop.inc
.include trim_pins.inc
.include ../build/streams/fullscale.inc

vsupply supply 0 {vdd}
.param density=0.95
.include settled_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(xdut.drva) v(xdut.drvb)
tran 1n 26u
let compa = v(xdut.drva)
let compb = v(xdut.drvb)
wrdata fullscale.dat compa compb
.endc
.end
