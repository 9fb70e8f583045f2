dabtrim dc: bridge average at densities 0.25 and 0.75
.include full_loop.inc
.include trim_pins.inc
.include ../build/streams/dc.inc

vsupply supply 0 {vdd}
.param density=0.25
.include settled_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(xdut.intp) v(xdut.intm) v(xdut.vgp) v(xdut.vgm)
tran 5n 62u
let bridge = v(outp) - v(outm)
let stored = (v(xdut.intm) - v(xdut.vgp)) - (v(xdut.intp) - v(xdut.vgm))
wrdata dc.dat bridge stored
.endc
.end
