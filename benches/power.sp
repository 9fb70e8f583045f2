dabtrim power: efficiency at a steady 8 mW in 36 ohm
.include full_loop.inc
.include trim_pins.inc
.include ../build/streams/power.inc

vsupply supply 0 {vdd}
.param density=0.798
.include settled_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(supply) v(vref_s) i(vsensa) i(vsensp) i(vref) v(loadp) v(loadm)
tran 5n 31u
let supply_w = v(supply) * (i(vsensa) + i(vsensp)) - v(vref_s) * i(vref)
let load_w = (v(loadp) - v(loadm))^2 / 36
wrdata power.dat supply_w load_w
.endc
.end
