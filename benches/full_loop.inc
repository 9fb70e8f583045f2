* whole macro with its pins, load and digital drivers
* Decks give the supply node (supply), the stream bits (dinbits, 0 to 1)

* The loop switches at every stream and bridge edge. A loose truncation-error factor halves the
* steps and moves 13-period averages by about 0.1 mV. reltol stays at 1e-4, since 1e-3 stops on
* a timestep too small at the supply pins.
.options trtol=50

* supply pins, each through 0.1 ohm and 1 nH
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

* 1 pF of pad and board at each pin's outer node; without it the r3_cmc
* damping resistors of the on-chip decaps stall the timestep at the supply pins
cpadvdda vdda_l 0 1p
cpadvddp vddp_l 0 1p
cpadvssa vssa_l 0 1p
cpadvssp vssp_l 0 1p

* reference
vref vref_s 0 {vref}
rvref vref_s vref_l 0.1
lvref vref_l VREF 1n
cpadvref vref_l 0 1p

* stream and carrier clock, 1 ns edges through 100 ohm
bdin din_s 0 v=v(dinbits)*v(supply)
rdin din_s DIN 100
* The carrier starts at its centre: SQW is high for the first quarter period.
vsqwbits sqwbits 0 PULSE(1 0 0.4u 1n 1n 799n 1.6u)
bsqw sqw_s 0 v=v(sqwbits)*v(supply)
rsqw sqw_s SQW 100

.include ../cells/dabtrim.spice
xdut VDDA VSSA VDDP VSSP VREF DIN SQW TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTM SENSP SENSM dabtrim

* sense outputs into the trim engine's inputs
rsensp SENSP sensp_pin 100
csensp sensp_pin 0 20f
rsensm SENSM sensm_pin 100
csensm sensm_pin 0 20f

* output pins and load: 100 uH per side with Q 20 at 625 kHz, 80 nF and 36 ohm across
rpinp OUTP outp_l 0.1
lpinp outp_l outp_c 1n
cpadoutp outp_l 0 1p
lfiltp outp_c loadp 100u
rfiltp outp_c loadp 7.85k
rpinm OUTM outm_l 0.1
lpinm outm_l outm_c 1n
cpadoutm outm_l 0 1p
lfiltm outm_c loadm 100u
rfiltm outm_c loadm 7.85k
cload loadp loadm 80n
rload loadp loadm 36
