dabtrim tone: 6.25 kHz at -6 dBFS through the whole macro, from a supply ramp
.include full_loop.inc
* reltol 1e-3 takes 0.6 of the run time of 1e-4 and moved the amplitude error by about
* 0.05 % at most over the four corners (doc/ci_time.rst)
.options reltol=1e-3
.include trim_pins.inc
.include ../build/streams/tone.inc

vsupply supply 0 PWL(0 0 10u {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outm)
tran 5n 181u
let bridge = v(outp) - v(outm)
wrdata tone.dat bridge
.endc
.end
