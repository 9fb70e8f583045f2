* current assistants of the first integrator

* output sense inverter, NMOS strong for a low threshold
.subckt assist_sense A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
.ends assist_sense

.subckt assist VDDA VSSA VREF DT DC OUTP OUTM INTP INTM CCP CCM MILP MILM IBFB

* Each assistant steers a PMOS source of twice its current between INTP and
* INTM, and fixed NMOS sinks take the mean back out. Only the PMOS sets the
* switched current; a sink error is a DC current that OTA1 absorbs.
* The output share covers C1 and Cz. Two smaller pairs feed the Miller
* capacitor Cc straight at its plates (CCP/CCM in, MILP/MILM out), so OTA1's
* first stage need not slew it and the nulling resistor carries no step.

* bias from IBFB
* NMOS unit 1/10 carries IBFB/4; long because this NMOS has a low ro
xmf0 IBFB IBFB VSSA VSSA sg13_lv_nmos w=4u l=10u ng=4
* 2.5% narrow for its higher Vds
xmf1 pf IBFB VSSA VSSA sg13_lv_nmos w=3.9u l=10u ng=4
* PMOS unit 2/4
xmf2 pf pf VDDA VDDA sg13_lv_pmos w=8u l=4u ng=4

* VREF/R replica
* The loop holds VREF/2 across a copy of Rin, so each of the eight replica
* units carries (VREF/2)/Rin/8.
xrh1 VREF vh VSSA rppd w=0.5u l=200u b=9
xrh2 vh VSSA VSSA rppd w=0.5u l=200u b=9
xrrep1 vx rep1 VSSA rppd w=1u l=97.31u b=0
xrrep2 rep1 rep2 VSSA rppd w=1u l=97.31u b=0
xrrep3 rep2 rep3 VSSA rppd w=1u l=97.31u b=0
xrrep4 rep3 rep4 VSSA rppd w=1u l=97.31u b=0
xrrep5 rep4 rep5 VSSA rppd w=1u l=97.31u b=0
xrrep6 rep5 rep6 VSSA rppd w=1u l=97.31u b=0
xrrep7 rep6 rep7 VSSA rppd w=1u l=97.31u b=0
xrrep8 rep7 VSSA VSSA rppd w=1u l=97.31u b=0
xmrep vx gi VDDA VDDA sg13_lv_pmos w=16u l=4u ng=8
* replica amplifier; the PMOS diode load sits at the level of gi, so the
* mirror has no systematic offset
xmot ot IBFB VSSA VSSA sg13_lv_nmos w=1u l=10u ng=1
xmo1 od vx ot VSSA sg13_lv_nmos w=8u l=1u ng=2
xmo2 gi vh ot VSSA sg13_lv_nmos w=8u l=1u ng=2
xmo3 od od VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1
xmo4 gi od VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1
* Miller across the replica device
xcm gi vx cap_cmim w=26u l=26u

* input assistant
* 20 units: +-(VREF/2)/Rin*(1 + Cz/C1) at the outputs
xmis ias gi VDDA VDDA sg13_lv_pmos w=40u l=4u ng=20
* DIN high sends it to INTP
xsi1 INTP DC ias VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xsi2 INTM DT ias VDDA sg13_lv_pmos w=2u l=0.13u ng=1
* 5 units each: +-(VREF/2)/Rin*Cc/C1 through Cc
xmic iac gi VDDA VDDA sg13_lv_pmos w=10u l=4u ng=5
xsic1 CCP DC iac VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsic2 CCM DT iac VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmim iam gi VDDA VDDA sg13_lv_pmos w=10u l=4u ng=5
xsim1 MILM DC iam VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsim2 MILP DT iam VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* bridge state from the outputs
* The feedback assistant must follow the output, which at idle moves at the start of the
* dead time, one dead time before the high-side gate. So each output is read at the far
* end of its Rfb through an NMOS pass device with its gate on VDDA: it clips the diode
* excursion above VDDA, and the keeper then lifts the sense node to VDDA. The inverter is
* skewed low because the pass device only brings the node to VDDA less a threshold.
xpop sop VDDA OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpom som VDDA OUTM VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xkop sop fm VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xkom som fp VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xbp somd fp VDDA VSSA assist_sense
xbm sopd fm VDDA VSSA assist_sense

* sense delay
* The Rfb current reaches the virtual ground only after the distributed RC of its eight
* bars has charged, so the inverters read the sense nodes through an rppd RC, which
* tracks the bars' sheet resistance. The delay sits ahead of the skewed inverters, so the
* new switch still turns on before the old one turns off. Slow edges at the switch gates
* instead lift the common source at each crossing, and its 170 fF of wiring then moves
* about 50 fC from one output to the other. At ss and 0 C the pass device's slow rise
* adds several ns of its own, so the RC stays short of the typical optimum.
* 21 kohm
xrdp som somd VSSA rppd w=0.5u l=9.67u b=3
xrdm sop sopd VSSA rppd w=0.5u l=9.67u b=3
* 200 fF, bottom plate on the delayed node
xcdp VSSA somd cap_cmim w=11.54u l=11.54u
xcdm VSSA sopd cap_cmim w=11.54u l=11.54u

* feedback assistant
* 8 units: +-(VDD/2)/Rfb*(1 + Cz/C1) at the outputs
xmfs fbs pf VDDA VDDA sg13_lv_pmos w=16u l=4u ng=8
* OUTP high sends it to INTM
xsf1 INTM fm fbs VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xsf2 INTP fp fbs VDDA sg13_lv_pmos w=2u l=0.13u ng=1
* 2 units each: +-(VDD/2)/Rfb*Cc/C1 through Cc
xmfc fbc pf VDDA VDDA sg13_lv_pmos w=4u l=4u ng=2
xsfc1 CCM fm fbc VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsfc2 CCP fp fbc VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmfm fbm pf VDDA VDDA sg13_lv_pmos w=4u l=4u ng=2
xsfm1 MILP fm fbm VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsfm2 MILM fp fbm VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* mean sinks from IBFB
* 7 units at the outputs, 2 at each Cc plate and at each Miller node
xmkp INTP IBFB VSSA VSSA sg13_lv_nmos w=7u l=10u ng=7
xmkm INTM IBFB VSSA VSSA sg13_lv_nmos w=7u l=10u ng=7
xmcp CCP IBFB VSSA VSSA sg13_lv_nmos w=2u l=10u ng=2
xmcm CCM IBFB VSSA VSSA sg13_lv_nmos w=2u l=10u ng=2
xmlp MILP IBFB VSSA VSSA sg13_lv_nmos w=2u l=10u ng=2
xmlm MILM IBFB VSSA VSSA sg13_lv_nmos w=2u l=10u ng=2

.ends assist
