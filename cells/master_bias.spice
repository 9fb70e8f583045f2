* self-biased master current source, I0 = VDD/(2 R0), with start-up

* The core brings out the R0 tap and the amplifier input, so that the loop bench can open the loop
* between them. master_bias below ties them together.
.subckt master_bias_core VDDA VSSA IBINT IBFB IBCAR IBCMP TAP SENSE

* VDD/4 reference
* four equal 320k rppd, 0.94 uA
xdiv3 VDDA q2 VSSA rppd w=1u l=154.56u b=7
xdiv2 q2 q1 VSSA rppd w=1u l=154.56u b=7
xdiv1 q1 vq VSSA rppd w=1u l=154.56u b=7
xdiv0 vq VSSA VSSA rppd w=1u l=154.56u b=7

* R0 = 160k, four 40k units
* The amplifier senses the middle tap at VDD/4, where a PMOS pair keeps its tail in saturation at 1.1 V.
xr0a v1 r1 VSSA rppd w=1u l=155.4u b=0
xr0b r1 TAP VSSA rppd w=1u l=155.4u b=0
xr0c TAP r2 VSSA rppd w=1u l=155.4u b=0
xr0d r2 VSSA VSSA rppd w=1u l=155.4u b=0

* error amplifier
* I0/4 tail, low gm for loop bandwidth
xtail cs pg VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
* pair near weak inversion, 8 um2 each
xm1 d1 vq cs VDDA sg13_lv_pmos w=4u l=2u ng=1
xm2 vn SENSE cs VDDA sg13_lv_pmos w=4u l=2u ng=1
* long loads, low gm
xm3 d1 d1 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1
xm4 vn d1 VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1

* second stage into the mirror diode
* I0/2 at four times the density of xm3, no systematic offset
xm11 pg vn VSSA VSSA sg13_lv_nmos w=4u l=4u ng=1
* I0/2 diode
xm10 pg pg VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1

* dominant pole, 5.6 pF
xcc vn VSSA cap_cmim w=61u l=61u

* R0 branch and output copies
* I0 each, 16 um2 for matching
xmr v1 pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
xo1 IBINT pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
xo2 IBFB pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
xo3 IBCAR pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
xo4 IBCMP pg VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2

* start-up
* While v1 is low, su is pulled up and xkick pulls the mirror gate down. Once v1 passes a threshold
* voltage xsns holds su near ground, so the start-up draws only the pull-up current in operation.
* weak pull-up, about 0.2 uA
xsup su VSSA VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1
* sense, strong against the pull-up
xsns su v1 VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
* kick, tens of uA when on
xkick pg su VSSA VSSA sg13_lv_nmos w=1u l=0.5u ng=1

* wire loads
xwpg pg VSSA cparasitic c=20f
xwv1 v1 VSSA cparasitic c=5f
xwvn vn VSSA cparasitic c=5f

.ends master_bias_core

.subckt master_bias VDDA VSSA IBINT IBFB IBCAR IBCMP
xcore VDDA VSSA IBINT IBFB IBCAR IBCMP tap tap master_bias_core
.ends master_bias
