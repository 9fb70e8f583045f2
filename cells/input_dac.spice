* differential 1-bit resistive input DAC with matched stream phases

.subckt input_dac_inv A Y VH VL
xmp Y A VH VH sg13_lv_pmos w=1u l=0.13u ng=1
xmn Y A VL VL sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends input_dac_inv

.subckt input_dac VDDA VSSA VREF DIN VGP VGM DT DC

* stream phases
* DC passes a transmission gate in place of the second inverter, so both
* phases see about the same delay; weak cross-coupled inverters pull the
* crossings together.
xi1 DIN n1 VDDA VSSA input_dac_inv
xi2 n1 DT VDDA VSSA input_dac_inv
xi3 DIN n3 VDDA VSSA input_dac_inv
xtgn n3 VDDA DC VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xtgp n3 VSSA DC VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* weak, long channel
xkpt DC DT VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xknt DC DT VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1
xkpc DT DC VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xknc DT DC VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1

* DAC switches from VREF and VSSA
* wide, so the on-resistance is small against Rin
xsp rp DC VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2
xsn rp DC VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xsmp rm DT VREF VREF sg13_lv_pmos w=4u l=0.13u ng=2
xsmn rm DT VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* Rin, 200 kohm in eight straight bars, as drawn
xrinp1 rp inp1 VSSA rppd w=1u l=97.31u b=0
xrinp2 inp1 inp2 VSSA rppd w=1u l=97.31u b=0
xrinp3 inp2 inp3 VSSA rppd w=1u l=97.31u b=0
xrinp4 inp3 inp4 VSSA rppd w=1u l=97.31u b=0
xrinp5 inp4 inp5 VSSA rppd w=1u l=97.31u b=0
xrinp6 inp5 inp6 VSSA rppd w=1u l=97.31u b=0
xrinp7 inp6 inp7 VSSA rppd w=1u l=97.31u b=0
xrinp8 inp7 VGP VSSA rppd w=1u l=97.31u b=0
xrinm1 rm inm1 VSSA rppd w=1u l=97.31u b=0
xrinm2 inm1 inm2 VSSA rppd w=1u l=97.31u b=0
xrinm3 inm2 inm3 VSSA rppd w=1u l=97.31u b=0
xrinm4 inm3 inm4 VSSA rppd w=1u l=97.31u b=0
xrinm5 inm4 inm5 VSSA rppd w=1u l=97.31u b=0
xrinm6 inm5 inm6 VSSA rppd w=1u l=97.31u b=0
xrinm7 inm6 inm7 VSSA rppd w=1u l=97.31u b=0
xrinm8 inm7 VGM VSSA rppd w=1u l=97.31u b=0

.ends input_dac
