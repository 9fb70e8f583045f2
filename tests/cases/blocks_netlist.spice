* two leaves as the extraction reads them: Rin and Rfb chains at each virtual ground, C1 in two units
.subckt integrator VDDA VSSA VREF DIN OUTP OUTM VGP VGM INTP INTM IBINT IBFB
X1 dacp n1 VSSA rppd l=97.31u w=1u b=0
X2 n1 VGP VSSA rppd l=97.31u w=1u b=0
X3 OUTM n2 VSSA rppd l=97.31u w=1u b=0
X4 n2 VGP VSSA rppd l=97.31u w=1u b=0
X5 dacm VGM VSSA rppd l=194.62u w=1u b=0
X6 OUTP VGM VSSA rppd l=194.62u w=1u b=0
X7 VGP INTM cap_cmim l=57.675u w=57.675u
X8 VGP INTM cap_cmim l=57.675u w=57.675u
X9 VGM INTP cap_cmim l=81.57u w=81.57u
X10 dacp dc VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2
.ends integrator

.subckt carrier_integrator VDDA VSSA SQW INTP INTM CARP CARM IBCAR
xrtp sqwp vgp VSSA rppd w=0.5u l=117.6u b=3
xr2p INTP vgp VSSA rppd w=0.5u l=117.5u b=19
xczp vgp INTP cap_cmim w=57.7u l=57.7u
xc2p vgp CARM cap_cmim w=81.6u l=81.6u
.ends carrier_integrator
