* ota2: folded-cascode fully differential OTA of the carrier integrator

.subckt ota2 VDDA VSSA INP INM OUTP OUTM SENP SENM IB

* bias diode for I0, stacked under a wide device that gives the NMOS cascode gate
* L = 2 um for mirror accuracy
xmb nb nb VSSA VSSA sg13_lv_nmos w=4u l=2u ng=1
* low Vgs, so that the sinks keep about 0.15 to 0.2 V
xmbc IB IB nb VSSA sg13_lv_nmos w=8u l=1u ng=2

* input pair
* tail 4 I0
xmt tail nb VSSA VSSA sg13_lv_nmos w=16u l=2u ng=4
* weak inversion for gm, Vgs near 0.3 V leaves the tail 0.23 V at slow_cold
xm1 foldp INP tail VSSA sg13_lv_nmos w=20u l=1u ng=4
xm2 foldm INM tail VSSA sg13_lv_nmos w=20u l=1u ng=4

* PMOS sources, set by the CMFB to about 13 uA each
* 9:1 from the CMFB diode; L = 1 um keeps the CMFB node pole above 20 MHz
xm3 foldp cmfb VDDA VDDA sg13_lv_pmos w=18u l=1u ng=4
xm4 foldm cmfb VDDA VDDA sg13_lv_pmos w=18u l=1u ng=4

* PMOS cascodes
xm5 OUTM pcas foldp VDDA sg13_lv_pmos w=8u l=1u ng=2
xm6 OUTP pcas foldm VDDA sg13_lv_pmos w=8u l=1u ng=2

* NMOS cascodes and sinks, 1.5 I0
xm7 OUTM IB sinkp VSSA sg13_lv_nmos w=1u l=1u ng=1
xm8 OUTP IB sinkm VSSA sg13_lv_nmos w=1u l=1u ng=1
xm9 sinkp nb VSSA VSSA sg13_lv_nmos w=6u l=2u ng=1
xm10 sinkm nb VSSA VSSA sg13_lv_nmos w=6u l=2u ng=1

* PMOS cascode gate
* long diode, about 0.2 V more Vsg than the cascodes
xmpb pcas nb VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmpd pcas pcas VDDA VDDA sg13_lv_pmos w=1u l=4u ng=1

* common-mode reference, VDD/2
* 2 x 480 kohm, 1.25 uA at 1.2 V
xrv1 VDDA vcm VSSA rppd w=0.5u l=117.6u b=7
xrv2 vcm VSSA VSSA rppd w=0.5u l=117.6u b=7
* filter, 150 fF
xcv vcm VSSA cap_cmim w=10u l=10u

* output CMFB, difference-difference pairs
* The pairs see the full output swing; their odd symmetry keeps the sensed
* common mode free of the differential signal even where they limit.
* tails I0/2
xmct1 cs1 nb VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
xmct2 cs2 nb VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
* moderate inversion for input range
xmc1 cmx SENP cs1 VSSA sg13_lv_nmos w=2u l=1u ng=1
xmc2 cmfb vcm cs1 VSSA sg13_lv_nmos w=2u l=1u ng=1
xmc3 cmx SENM cs2 VSSA sg13_lv_nmos w=2u l=1u ng=1
xmc4 cmfb vcm cs2 VSSA sg13_lv_nmos w=2u l=1u ng=1
xmc5 cmx cmx VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1
xmc6 cmfb cmfb VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1

.ends ota2
