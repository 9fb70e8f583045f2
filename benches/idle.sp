dabtrim idle: supply current with the idle stream, from a supply ramp
.include full_loop.inc
.include trim_pins.inc

* supply ramp, then the idle stream 0101...
vsupply supply 0 PWL(0 0 10u {vdd})
vdinbits dinbits 0 PULSE(0 1 0 1n 1n 47.828125n 97.65625n)

.control
set wr_singlescale
set wr_vecnames
save i(vsensa) i(vsensp)
tran 5n 46u
let supply_a = i(vsensa) + i(vsensp)
wrdata idle.dat supply_a
.endc
.end
