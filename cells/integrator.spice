* assisted first integrator

.subckt integrator_network VSSA OUTP OUTM VGP VGM INTP INTM
* Rfb like Rin
xrfbp OUTM VGP VSSA rppd w=1u l=96.2u b=7
xrfbm OUTP VGM VSSA rppd w=1u l=96.2u b=7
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
