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
save v(xdut.drva) v(xdut.drvb) v(vssa)
tran 5n 26u
* read against the macro's own ground, which moves with its pin's resistance
let compa = v(xdut.drva) - v(vssa)
let compb = v(xdut.drvb) - v(vssa)
wrdata fullscale.dat compa compb
.endc
.end
