* offset trim DAC: 6-bit R-2R ladder from VREF, injection into the first virtual grounds

* one leg driver: the switch pair is an inverter on VREF, so a leg sits at VREF when its bit is high
.subckt trim_dac_leg VDDA VSSA VREF BIT LEG
* bit inverter on VDDA
xpi bitn BIT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xni bitn BIT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* leg switches, Ron under 0.5% of 2R at slow_hot
xps LEG bitn VREF VREF sg13_lv_pmos w=16u l=0.13u ng=4
xns LEG bitn VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
.ends trim_dac_leg

* 2R leg resistor, two 40k units
.subckt trim_dac_r2 A B VSSA
xra A mid VSSA rppd w=1u l=155.4u b=0
xrb mid B VSSA rppd w=1u l=155.4u b=0
.ends trim_dac_r2

.subckt trim_dac VDDA VSSA VREF T5 T4 T3 T2 T1 T0 VGP VGM

* leg drivers
xleg5 VDDA VSSA VREF T5 s5 trim_dac_leg
xleg4 VDDA VSSA VREF T4 s4 trim_dac_leg
xleg3 VDDA VSSA VREF T3 s3 trim_dac_leg
xleg2 VDDA VSSA VREF T2 s2 trim_dac_leg
xleg1 VDDA VSSA VREF T1 s1 trim_dac_leg
xleg0 VDDA VSSA VREF T0 s0 trim_dac_leg

* termination switch, always on, matches the legs
xnterm sterm VDDA VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1

* legs, 2R each
xr2_5 s5 n5 VSSA trim_dac_r2
xr2_4 s4 n4 VSSA trim_dac_r2
xr2_3 s3 n3 VSSA trim_dac_r2
xr2_2 s2 n2 VSSA trim_dac_r2
xr2_1 s1 n1 VSSA trim_dac_r2
xr2_0 s0 n0 VSSA trim_dac_r2
xr2_t sterm n0 VSSA trim_dac_r2

* series chain, R each (40k unit)
xrs4 n4 n5 VSSA rppd w=1u l=155.4u b=0
xrs3 n3 n4 VSSA rppd w=1u l=155.4u b=0
xrs2 n2 n3 VSSA rppd w=1u l=155.4u b=0
xrs1 n1 n2 VSSA rppd w=1u l=155.4u b=0
xrs0 n0 n1 VSSA rppd w=1u l=155.4u b=0

* VREF/2 reference with the ladder's output resistance R (2R from each end, same switches as a leg)
xpref srefp VSSA VREF VREF sg13_lv_pmos w=16u l=0.13u ng=4
xnref srefn VDDA VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xr2_rp srefp nref VSSA trim_dac_r2
xr2_rn srefn nref VSSA trim_dac_r2

* injection resistors, 53 units each, so the path to each virtual ground is 54 units (2.16 M)
xinjp n5 VGP VSSA rppd w=1u l=154.46u b=52
xinjm nref VGM VSSA rppd w=1u l=154.46u b=52

* wire loads
xwlad n5 VSSA cparasitic c=5f
xwref nref VSSA cparasitic c=5f

.ends trim_dac
