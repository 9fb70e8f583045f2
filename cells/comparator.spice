* comparator: three gain stages, blanking latch and non-overlap logic with built-in dead time

.subckt comparator_inv VDDA VSSA IN OUT
xmn OUT IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp OUT IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends comparator_inv

* trip point near the o2 balance, which sits at an NMOS Vgs
.subckt comparator_invn VDDA VSSA IN OUT
xmn OUT IN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xmp OUT IN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends comparator_invn

.subckt comparator_drv VDDA VSSA IN OUT
xmn OUT IN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmp OUT IN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator_drv

* three PMOS in series, each 1.5 times the two-input width
.subckt comparator_nor3 VDDA VSSA IN1 IN2 IN3 OUT
xmn1 OUT IN1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn2 OUT IN2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn3 OUT IN3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 mid1 IN1 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xmp2 mid2 IN2 mid1 VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xmp3 OUT IN3 mid2 VDDA sg13_lv_pmos w=3u l=0.13u ng=1
.ends comparator_nor3

.subckt comparator_nor VDDA VSSA IN1 IN2 OUT
xmn1 OUT IN1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn2 OUT IN2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 mid IN1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xmp2 OUT IN2 mid VDDA sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator_nor

* delay cell, non-inverting
* The delay is an rppd-MIM RC (about 5.8 ns with the default sizes) rather
* than a gate chain, because it spreads far less over process, supply and
* temperature.
.subckt comparator_delay VDDA VSSA IN OUT length=57u side=8.1u
xin VDDA VSSA IN drive comparator_drv
xr drive slow VSSA rppd w=0.5u l={length} b=1
xc slow VSSA cap_cmim w={side} l={side}
xout VDDA VSSA slow OUT comparator_inv
.ends comparator_delay

.subckt comparator VDDA VSSA CARP CARM A B IBCMP

* bias
* diode for the master current I0
xmb IBCMP IBCMP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
* tails, 2 I0 each
xmt1 tail1 IBCMP VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2
xmt2 tail2 IBCMP VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2

* first stage
* input pair at L = 0.5 um for offset; the loop divides it by its gain
xm1 s1m CARP tail1 VSSA sg13_lv_nmos w=8u l=0.5u ng=2
xm2 s1p CARM tail1 VSSA sg13_lv_nmos w=8u l=0.5u ng=2
* diode loads with cross-coupled devices at half width, minimum length
* for a small node capacitance
xm3 s1m s1m VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm4 s1p s1p VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm5 s1m s1p VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
xm6 s1p s1m VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
* keep-alive sinks, I0/2
* A load that carries no current recovers slowly, so neither side of a
* stage is ever allowed to switch fully off.
xmk1 s1m IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
xmk2 s1p IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1

* second stage, as the first with a small input pair
xmt3 tail3 IBCMP VSSA VSSA sg13_lv_nmos w=4u l=1u ng=2
xm21 s2m s1m tail3 VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xm22 s2p s1p tail3 VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xm23 s2m s2m VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm24 s2p s2p VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm25 s2m s2p VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
xm26 s2p s2m VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
xmk5 s2m IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
xmk6 s2p IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1

* third stage, rail-to-rail single-ended output
xm7 d2m s2m tail2 VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xm8 d2p s2p tail2 VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xm9 d2m d2m VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
xm10 d2p d2p VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
xmk3 d2m IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
xmk4 d2p IBCMP VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1
xm11 o2 d2m VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
xm12 n2 d2p VDDA VDDA sg13_lv_pmos w=1u l=0.3u ng=1
xm13 n2 n2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1
xm14 o2 n2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1

* raw decision, decm high when CARP < CARM
xi1 VDDA VSSA o2 decm comparator_invn
xi2 VDDA VSSA decm decp comparator_inv

* blanking
* The raw decision may set or reset the latch only after the latch has held
* its state for the 50 ns delay. We need the hold because the bridge edges
* that follow each decision kick the comparator input back across the
* threshold (through the first integrator, Cz and OTA2). In the whole macro
* the raw decision flipped back up to 25 ns after a decision. Hysteresis that
* covers this kick would cost about 6 ns of delay on the carrier slope.
xset VDDA VSSA decm held set comparator_nor
xreset VDDA VSSA decp heldb reset comparator_nor
xsr1 VDDA VSSA reset decisionb decision comparator_nor
xsr2 VDDA VSSA set decision decisionb comparator_nor
xhold VDDA VSSA decision held comparator_delay length=160u side=16.3u $ 50 ns
xheldb VDDA VSSA held heldb comparator_inv

* non-overlap
* Each output rises only after the other has been low for the RC delay,
* taken from the output pins so that the dead time includes the drivers.
* The other output itself is a third input, so a pulse shorter than the
* delay still blocks at once.
xnora VDDA VSSA decisionb B bdel an comparator_nor3
xnorb VDDA VSSA decision A adel bn comparator_nor3
xba1 VDDA VSSA an ab comparator_inv
xba2 VDDA VSSA ab A comparator_drv
xbb1 VDDA VSSA bn bb comparator_inv
xbb2 VDDA VSSA bb B comparator_drv
xdla VDDA VSSA A adel comparator_delay
xdlb VDDA VSSA B bdel comparator_delay

* wire loads
xws1p s1p VSSA cparasitic c=2f
xws1m s1m VSSA cparasitic c=2f
xws2p s2p VSSA cparasitic c=2f
xws2m s2m VSSA cparasitic c=2f
xwo2 o2 VSSA cparasitic c=2f

.ends comparator
