* tapered gate drivers, H-bridge and state sense buffers

.subckt bridge_inv IN OUT VDD VSS wn=1u wp=2u ngn=1 ngp=1
xp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends bridge_inv

* dead-time gate drive
* A switch gate has three states. It is driven on in its own phase and held hard off in the
* other phase, and in the dead time it sits on a level just below threshold. A switch that
* the load current pulls past its rail then conducts in reverse through its channel instead
* of its body diode.

* five stages, taper 3.9, to the high-side gate: low while IN is high
* OFFN holds the gate at VDD while the other phase is on, LEVEL and LEVELN put it on VLEVEL in the dead time.
.subckt bridge_drive_high IN GATE HOLDN HOLD OFFN LEVEL LEVELN VLEVEL VDD VSS
x1 IN c1 VDD VSS bridge_inv wn=1u wp=2u ngn=1 ngp=1
x2 c1 c2 VDD VSS bridge_inv wn=3.9u wp=7.8u ngn=1 ngp=2
x3 c2 HOLDN VDD VSS bridge_inv wn=15.5u wp=31u ngn=3 ngp=6
x4 HOLDN HOLD VDD VSS bridge_inv wn=61u wp=122u ngn=12 ngp=24
xon GATE HOLD VSS VSS sg13_lv_nmos w=240u l=0.13u ng=48
* pulls the gate from its level to VDD before the other phase's low side turns on
xoff GATE OFFN VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
* transmission gate onto the level, which settles the 5 pF switch gate within about 0.5 ns
* The NMOS half carries the rise from VSS, where the PMOS half has only the level as its drive.
xlevelp GATE LEVELN VLEVEL VDD sg13_lv_pmos w=64u l=0.13u ng=8
xleveln GATE LEVEL VLEVEL VSS sg13_lv_nmos w=32u l=0.13u ng=4
.ends bridge_drive_high

* four stages, taper 4.2, to the low-side gate: high while IN is high
* OFF holds the gate at VSS while the other phase is on, LEVEL and LEVELN put it on VLEVEL in the dead time.
.subckt bridge_drive_low IN GATE OFF LEVEL LEVELN VLEVEL VDD VSS
x1 IN c1 VDD VSS bridge_inv wn=1u wp=2u ngn=1 ngp=1
x2 c1 c2 VDD VSS bridge_inv wn=4.2u wp=8.4u ngn=1 ngp=2
x3 c2 c3 VDD VSS bridge_inv wn=17.7u wp=35.4u ngn=4 ngp=7
xon GATE c3 VDD VDD sg13_lv_pmos w=148u l=0.13u ng=30
* pulls the gate from its level to VSS before the other phase's high side turns on
xoff GATE OFF VSS VSS sg13_lv_nmos w=37u l=0.13u ng=8
* transmission gate onto the level, which settles the 2 pF switch gate within about 0.5 ns
* The PMOS half carries the fall from VDD, where the NMOS half has only VDD less the level as its drive.
xleveln GATE LEVEL VLEVEL VSS sg13_lv_nmos w=24u l=0.13u ng=4
xlevelp GATE LEVELN VLEVEL VDD sg13_lv_pmos w=24u l=0.13u ng=4
.ends bridge_drive_low

.subckt bridge VDDA VSSA VDDP VSSP A B OUTP OUTM SENSP SENSM

* gate drives
* A turns on the OUTP high side and the OUTM low side, B the other pair. Each side's hold-off
* comes from the other phase's high-side chain, one stage ahead of the other phase's switch.
xchp A gpp a_holdn a_hold b_holdn dead deadn vplevel VDDP VSSP bridge_drive_high
xcnm A gnm b_hold dead deadn vnlevel VDDP VSSP bridge_drive_low
xcnp B gnp a_hold dead deadn vnlevel VDDP VSSP bridge_drive_low
xchm B gpm b_holdn b_hold a_holdn dead deadn vplevel VDDP VSSP bridge_drive_high

* dead-time detect
* The level devices let go one stage before the hold-off devices take over. The NOR is near
* minimum size because A and B already drive the four chains from the comparator.
xdtp1 dtx A VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=1
xdtp2 dead0 B dtx VDDP sg13_lv_pmos w=4u l=0.13u ng=1
xdtn1 dead0 A VSSP VSSP sg13_lv_nmos w=1u l=0.13u ng=1
xdtn2 dead0 B VSSP VSSP sg13_lv_nmos w=1u l=0.13u ng=1
* each inverter drives about 0.3 pF of level gates in under 0.2 ns
xdtinv1 dead0 deadn VDDP VSSP bridge_inv wn=6u wp=12u ngn=1 ngp=2
xdtinv2 deadn dead VDDP VSSP bridge_inv wn=6u wp=12u ngn=1 ngp=2

* gate levels from replicas of the switches
* Each replica runs at about 0.5 uA/um, so a switch on its level passes near 0.5 mA (low side)
* or 1.4 mA (high side) in the dead time, and about 25 mA in reverse 0.2 V past its rail.
* 172 kohm of rppd feeds each replica about 5 uA, which also sinks the gate charge left on its level
xrepn vnlevel vnlevel VSSP VSSP sg13_lv_nmos w=10u l=0.13u ng=1
xrbn VDDP vnlevel VSSP rppd w=0.5u l=330u b=0
xrepp vplevel vplevel VDDP VDDP sg13_lv_pmos w=20u l=0.13u ng=2
xrbp vplevel VSSP VSSP rppd w=0.5u l=330u b=0
* level decoupling in inversion, about 70 pF each, against the other rail
xdecn VDDP vnlevel VDDP VDDP sg13_lv_pmos w=600u l=10u ng=60
xdecp VSSP vplevel VSSP VSSP sg13_lv_nmos w=600u l=10u ng=60

* switches
* high sides, 1.0 ohm at slow_hot, 7 um fingers
xswpp OUTP gpp VDDP VDDP sg13_lv_pmos w=2800u l=0.13u ng=400
xswpm OUTM gpm VDDP VDDP sg13_lv_pmos w=2800u l=0.13u ng=400
* low sides, 0.9 ohm at slow_hot, 6 um fingers
xswnp OUTP gnp VSSP VSSP sg13_lv_nmos w=900u l=0.13u ng=150
xswnm OUTM gnm VSSP VSSP sg13_lv_nmos w=900u l=0.13u ng=150

* sense buffers on the analog rail
* Each reads the drive of its high-side gate, so SENSP is high exactly while the OUTP high side
* is driven on. The gate itself rests near threshold in the dead time, which a logic input
* cannot read. The extra minimum stage stands in for the gate stage it skips.
xsp0 a_hold sp0 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsp1 sp0 sp1 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsp2 sp1 sp2 VDDA VSSA bridge_inv wn=1u wp=2u
xsp3 sp2 SENSP VDDA VSSA bridge_inv wn=2u wp=4u
xsm0 b_hold sm0 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsm1 sm0 sm1 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsm2 sm1 sm2 VDDA VSSA bridge_inv wn=1u wp=2u
xsm3 sm2 SENSM VDDA VSSA bridge_inv wn=2u wp=4u

* bridge rail decoupling, 400 pF plain and 400 pF through 2.2 ohm, PMOS gate capacitance
* The load current reverses in the VDDP and VSSP pins at every dead time, and each hard edge
* swings the outputs in about 0.2 ns. The plain half supplies that edge's charge. The two 1 nH
* pins and the plain half resonate near 180 MHz with a 2.2 ohm impedance, so the damper is sized
* to match. On the bridge bench this bank holds the rail as the 1.17 nF MIM bank did (a 7.0%
* dip at slow_cold and 25 mA). PMOS in inversion gives 12.3 fF/um2 against 1.5 fF/um2 for MIM,
* and its gate current is a fifth of an NMOS gate's (about 5 uA for the bank at tt).
* 2 um gates keep the channel's distributed RC near 50 ps, which the quasi-static model leaves out.
xdecmos VDDP VSSP VDDP VDDP sg13_lv_pmos w=16260u l=2u ng=1626
xdecdmos VDDP vddp_damp VDDP VDDP sg13_lv_pmos w=16260u l=2u ng=1626
xdamp vddp_damp VSSP VSSP rppd w=89u l=0.5u b=0
* n-well of the bank to the substrate, estimated at 0.1 fF/um2 over 90000 um2
* The macro's substrate is VSSA, as for the bottom plates of the VDDA and VREF banks. Placed on
* VSSP, it left the analog rails with no capacitance to the bridge's, so every input edge rang
* them on their pins at GHz (VREF 2.4 % against 0.5 %) and doubled the power bench's steps.
xwdecwell VDDP VSSA cparasitic c=9p


* wire loads: gate nets run along the switch arrays
xwgpp gpp VSSP cparasitic c=100f
xwgnp gnp VSSP cparasitic c=50f
xwgpm gpm VSSP cparasitic c=100f
xwgnm gnm VSSP cparasitic c=50f
xwa A VSSA cparasitic c=10f
xwb B VSSA cparasitic c=10f
xwoutp OUTP VSSP cparasitic c=100f
xwoutm OUTM VSSP cparasitic c=100f
* dead-time and level nets run to all four drivers, the sense taps to the buffers
xwdead dead VSSP cparasitic c=50f
xwdeadn deadn VSSP cparasitic c=50f
xwvn vnlevel VSSP cparasitic c=50f
xwvp vplevel VSSP cparasitic c=50f
xwah a_hold VSSP cparasitic c=20f
xwbh b_hold VSSP cparasitic c=20f

.ends bridge
