* assisted first integrator

.subckt integrator_network VSSA OUTP OUTM VGP VGM INTP INTM
* Rfb like Rin
xrfbp1 OUTM fbp1 VSSA rppd w=1u l=97.31u b=0
xrfbp2 fbp1 fbp2 VSSA rppd w=1u l=97.31u b=0
xrfbp3 fbp2 fbp3 VSSA rppd w=1u l=97.31u b=0
xrfbp4 fbp3 fbp4 VSSA rppd w=1u l=97.31u b=0
xrfbp5 fbp4 fbp5 VSSA rppd w=1u l=97.31u b=0
xrfbp6 fbp5 fbp6 VSSA rppd w=1u l=97.31u b=0
xrfbp7 fbp6 fbp7 VSSA rppd w=1u l=97.31u b=0
xrfbp8 fbp7 VGP VSSA rppd w=1u l=97.31u b=0
xrfbm1 OUTP fbm1 VSSA rppd w=1u l=97.31u b=0
xrfbm2 fbm1 fbm2 VSSA rppd w=1u l=97.31u b=0
xrfbm3 fbm2 fbm3 VSSA rppd w=1u l=97.31u b=0
xrfbm4 fbm3 fbm4 VSSA rppd w=1u l=97.31u b=0
xrfbm5 fbm4 fbm5 VSSA rppd w=1u l=97.31u b=0
xrfbm6 fbm5 fbm6 VSSA rppd w=1u l=97.31u b=0
xrfbm7 fbm6 fbm7 VSSA rppd w=1u l=97.31u b=0
xrfbm8 fbm7 VGM VSSA rppd w=1u l=97.31u b=0
* C1, 20 pF, bottom plates on the OTA outputs
xc1p VGP INTM cap_cmim w=115.35u l=115.35u
xc1m VGM INTP cap_cmim w=115.35u l=115.35u
.ends integrator_network

.subckt integrator VDDA VSSA VREF DIN OUTP OUTM VGP VGM INTP INTM IBINT IBFB
xdac VDDA VSSA VREF DIN VGP VGM dt dc input_dac
xassist VDDA VSSA VREF dt dc OUTP OUTM INTP INTM ccp ccm milp milm IBFB assist
xnetwork VSSA OUTP OUTM VGP VGM INTP INTM integrator_network
xota VDDA VSSA VGP VGM INTP INTM ccp ccm milp milm IBINT ota1
.ends integrator
