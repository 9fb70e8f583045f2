* power deck as the curve reads it, with its stream read in
vdinbits dinbits 0 PWL(
+ 0 1
+ 1e-7 0 )
vsupply supply 0 {vdd}
.param density=0.804
.ic v(OUTP)={vdd/2+(2*density-1)*vref/2}
.control
set wr_singlescale
tran 5n 31u
wrdata power.dat supply_w
.endc
