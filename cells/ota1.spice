* first-integrator OTA: two-stage Miller, fully differential

.subckt ota1 VDDA VSSA INP INM OUTP OUTM CCP CCM MILP MILM IB
xcore VDDA VSSA INP INM OUTP OUTM CCP CCM MILP MILM IB cmb1 cmb1 cms cms ota1_core
.ends ota1

* The CMFB nets come out twice so a stability bench can open each loop.
.subckt ota1_core VDDA VSSA INP INM OUTP OUTM CCP CCM MILP MILM IB CMB1 CMB1D CMS CMSG

* bias from IB
* NMOS unit 2/10 and PMOS unit 4/2 carry IB/4; NMOS long for its low ro
xmb0 IB IB VSSA VSSA sg13_lv_nmos w=8u l=10u ng=4
xmb1 pb IB VSSA VSSA sg13_lv_nmos w=8u l=10u ng=4
xmb2 pb pb VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4

* input pair
* 6 units, W/L 12 so the tail keeps 0.19 V at slow_cold
xmt tail pb VDDA VDDA sg13_lv_pmos w=24u l=2u ng=6
* weak inversion, 90 um2 each for flicker and offset, bulk on the tail
xm1 MILP INP tail tail sg13_lv_pmos w=60u l=1.5u ng=6
xm2 MILM INM tail tail sg13_lv_pmos w=60u l=1.5u ng=6
* loads, strong inversion and long for noise and gain
xm3 MILP CMB1 VSSA VSSA sg13_lv_nmos w=3u l=10u ng=3
xm4 MILM CMB1 VSSA VSSA sg13_lv_nmos w=3u l=10u ng=3

* first-stage CMFB
* The sense pair holds the MILP/MILM level at vr1, the gate voltage of a
* one-eighth replica of the second-stage NMOS.
xmtc1 tc1 pb VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
* wide sense devices for a low Vsg at slow_cold
xms1 VSSA MILP tc1 tc1 sg13_lv_pmos w=4u l=1u ng=1
xms2 VSSA MILM tc1 tc1 sg13_lv_pmos w=4u l=1u ng=1
xmr1 CMB1D vr1 tc1 tc1 sg13_lv_pmos w=4u l=1u ng=1
xmr2 CMB1D vr1 tc1 tc1 sg13_lv_pmos w=4u l=1u ng=1
* one load unit
xmcd CMB1D CMB1D VSSA VSSA sg13_lv_nmos w=1u l=10u ng=1
xmvr vr1 vr1 VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1

* second stage
* 8 replica units
xm5 OUTP MILP VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8
xm6 OUTM MILM VSSA VSSA sg13_lv_nmos w=16u l=2u ng=8
* 16 bias units, 15 uA
xm7 OUTP pb VDDA VDDA sg13_lv_pmos w=64u l=2u ng=8
xm8 OUTM pb VDDA VDDA sg13_lv_pmos w=64u l=2u ng=8

* Miller compensation with nulling resistors
* 6.25 pF, 5/16 of C1, so the assistants can feed it from their unit currents
xcc1 MILP CCP cap_cmim w=64.5u l=64.5u
xcc2 MILM CCM cap_cmim w=64.5u l=64.5u
xrz1 CCP OUTP VSSA rppd w=1u l=30u b=0
xrz2 CCM OUTM VSSA rppd w=1u l=30u b=0

* output CMFB
* It sets the replica current in xmvr, so it acts through the first-stage
* CMFB on the second-stage NMOS; the PMOS sources stay fixed.
xrc1 OUTP CMS VSSA rppd w=0.5u l=200u b=9
xrc2 OUTM CMS VSSA rppd w=0.5u l=200u b=9
xrd1 VDDA vmid VSSA rppd w=0.5u l=200u b=9
xrd2 vmid VSSA VSSA rppd w=0.5u l=200u b=9
xmtc2 tc2 IB VSSA VSSA sg13_lv_nmos w=8u l=10u ng=4
xmc1 cmp CMSG tc2 VSSA sg13_lv_nmos w=4u l=1u ng=1
xmc2 cmq vmid tc2 VSSA sg13_lv_nmos w=4u l=1u ng=1
xmcp1 cmp cmp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
xmcp2 cmq cmq VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
xmcm vr1 cmp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1

.ends ota1_core
