* whole macro in its package: 1 nH and 0.1 ohm at each pin, load and digital drivers
.include whole_macro.inc

* supply and reference pins
vsensa supply vdda_s 0
rvdda vdda_s vdda_l 0.1
lvdda vdda_l VDDA 1n
vsensp supply vddp_s 0
rvddp vddp_s vddp_l 0.1
lvddp vddp_l VDDP 1n
rvssa 0 vssa_l 0.1
lvssa vssa_l VSSA 1n
rvssp 0 vssp_l 0.1
lvssp vssp_l VSSP 1n
vref vref_s 0 {vref}
rvref vref_s vref_l 0.1
lvref vref_l VREF 1n

* output pins
rpinp OUTP outp_l 0.1
lpinp outp_l outp_c 1n
rpinm OUTM outm_l 0.1
lpinm outm_l outm_c 1n
