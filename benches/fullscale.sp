dabtrim fullscale: comparator pulses at 90% of full scale
.include packaged_loop.inc
* Trapezoidal steps ring on the comparator's blanking latch while its hold passes mid-rail:
* at the ff_wcs_cold crossing the latch flipped, at trtol 50 on the bridge with clamps and at
* trtol 7 once the bridge's gates were parked (1.1 ns, design notes), a second pulse that gear
* removes. Under gear, trtol 20 read the switch peak 2.7 mV and trtol 50 5.5 mV below trtol 7
* at ff_wcs_cold; at tt they took 0.72 and 0.5 of its CPU time. The bench keeps trtol 7.
.options method=gear trtol=7
.include trim_pins.inc
.include ../build/streams/fullscale.inc

vsupply supply 0 {vdd}
.param density=0.95
.include settled_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(xdut.drva) v(xdut.drvb) v(supply) v(vref_s)
save v(vdda) v(vssa) v(vddp) v(vssp) v(vref) v(outp) v(outm)
save v(xdut.xbridge.gpp) v(xdut.xbridge.gpm) v(xdut.xbridge.gnp) v(xdut.xbridge.gnm)
tran 5n 26u
* read against the macro's own ground, which moves with its pin
let compa = v(xdut.drva) - v(vssa)
let compb = v(xdut.drvb) - v(vssa)
let supply_v = v(supply)
let vref_v = v(vref_s)
* rails on chip, each against its own ground, less its pin's source
let vdda_error = v(vdda) - v(vssa) - v(supply)
let vddp_error = v(vddp) - v(vssp) - v(supply)
let vref_error = v(vref) - v(vssa) - v(vref_s)
* bridge switches, drain less source and drain less gate
let pp_ds = v(outp) - v(vddp)
let pp_dg = v(outp) - v(xdut.xbridge.gpp)
let pm_ds = v(outm) - v(vddp)
let pm_dg = v(outm) - v(xdut.xbridge.gpm)
let np_ds = v(outp) - v(vssp)
let np_dg = v(outp) - v(xdut.xbridge.gnp)
let nm_ds = v(outm) - v(vssp)
let nm_dg = v(outm) - v(xdut.xbridge.gnm)
wrdata fullscale.dat compa compb supply_v vref_v vdda_error vddp_error vref_error pp_ds pp_dg pm_ds pm_dg np_ds np_dg nm_ds nm_dg
.endc
.end
