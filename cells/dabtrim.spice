* dabtrim top level: closed-loop class-D bridge driver

.subckt dabtrim VDDA VSSA VDDP VSSP VREF DIN SQW TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTM SENSP SENSM

* bias
xbias VDDA VSSA ibint ibfb ibcar ibcmp master_bias

* first integrator, with the input DAC and both assistants
xint VDDA VSSA VREF DIN OUTP OUTM vgp vgm intp intm ibint ibfb integrator

* offset trim into the first virtual grounds
xtrim VDDA VSSA VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vgp vgm trim_dac

* carrier integrator
xcar VDDA VSSA SQW intp intm carp carm ibcar carrier_integrator

* comparator with dead time
xcmp VDDA VSSA carp carm drva drvb ibcmp comparator

* buffers and H-bridge
xbridge VDDA VSSA VDDP VSSP drva drvb OUTP OUTM SENSP SENSM bridge

* analog rail and reference decoupling
* Each bank and the 1 nH of its pin and of VSSA form a series RLC, so each rppd damper is sized
* near sqrt(2 nH / C): 48.6 pF with 6.4 ohm, 24.3 pF with 9.1 ohm.
xdeca1 VDDA vdda_damp cap_cmim w=90u l=90u
xdeca2 VDDA vdda_damp cap_cmim w=90u l=90u
xdeca3 VDDA vdda_damp cap_cmim w=90u l=90u
xdeca4 VDDA vdda_damp cap_cmim w=90u l=90u
xdampa vdda_damp VSSA VSSA rppd w=31u l=0.5u b=0
xdecr1 VREF vref_damp cap_cmim w=90u l=90u
xdecr2 VREF vref_damp cap_cmim w=90u l=90u
xdampr vref_damp VSSA VSSA rppd w=22u l=0.5u b=0
xwdeca vdda_damp VSSA cparasitic c=5p
xwdecr vref_damp VSSA cparasitic c=2.4p

* wire loads between blocks
* The feedback taps run from the bridge to the integrator across the macro,
* about 300 um each; the virtual grounds also reach the trim ladder.
xwfbp OUTP VSSA cparasitic c=30f
xwfbm OUTM VSSA cparasitic c=30f
xwvgp vgp VSSA cparasitic c=15f
xwvgm vgm VSSA cparasitic c=15f
xwintp intp VSSA cparasitic c=10f
xwintm intm VSSA cparasitic c=10f
xwcarp carp VSSA cparasitic c=8f
xwcarm carm VSSA cparasitic c=8f
xwdrva drva VSSA cparasitic c=20f
xwdrvb drvb VSSA cparasitic c=20f
xwsensp SENSP VSSA cparasitic c=25f
xwsensm SENSM VSSA cparasitic c=25f
xwbias1 ibint VSSA cparasitic c=10f
xwbias2 ibfb VSSA cparasitic c=10f
xwbias3 ibcar VSSA cparasitic c=10f
xwbias4 ibcmp VSSA cparasitic c=10f

.ends dabtrim
