* whole macro with 0.1 ohm pins, load and digital drivers
.include whole_macro.inc

* supply, reference and output pins, each through 0.1 ohm
* The package's 1 nH in series with each pin is in packaged_loop.inc, which only the power and
* fullscale decks use, because the pins made the power run at tt 1.9 times as long.
vsensa supply vdda_s 0
rvdda vdda_s VDDA 0.1
vsensp supply vddp_s 0
rvddp vddp_s VDDP 0.1
rvssa 0 VSSA 0.1
rvssp 0 VSSP 0.1
vref vref_s 0 {vref}
rvref vref_s VREF 0.1
rpinp OUTP outp_c 0.1
rpinm OUTM outm_c 0.1
