* tapered gate drivers, H-bridge and state sense buffers

.subckt bridge_inv IN OUT VDD VSS wn=1u wp=2u ngn=1 ngp=1
xp OUT IN VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xn OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends bridge_inv

* five stages, taper 3.9, to the high-side gate: low while IN is high
.subckt bridge_chain_high IN GATE VDD VSS
x1 IN c1 VDD VSS bridge_inv wn=1u wp=2u ngn=1 ngp=1
x2 c1 c2 VDD VSS bridge_inv wn=3.9u wp=7.8u ngn=1 ngp=2
x3 c2 c3 VDD VSS bridge_inv wn=15.5u wp=31u ngn=3 ngp=6
x4 c3 c4 VDD VSS bridge_inv wn=61u wp=122u ngn=12 ngp=24
x5 c4 GATE VDD VSS bridge_inv wn=240u wp=480u ngn=48 ngp=96
.ends bridge_chain_high

* four stages, taper 4.2, to the low-side gate: high while IN is high
.subckt bridge_chain_low IN GATE VDD VSS
x1 IN c1 VDD VSS bridge_inv wn=1u wp=2u ngn=1 ngp=1
x2 c1 c2 VDD VSS bridge_inv wn=4.2u wp=8.4u ngn=1 ngp=2
x3 c2 c3 VDD VSS bridge_inv wn=17.7u wp=35.4u ngn=4 ngp=7
x4 c3 GATE VDD VSS bridge_inv wn=74u wp=148u ngn=15 ngp=30
.ends bridge_chain_low

.subckt bridge VDDA VSSA VDDP VSSP A B OUTP OUTM SENSP SENSM

* gate chains
* A turns on the OUTP high side and the OUTM low side, B the other pair.
xchp A gpp VDDP VSSP bridge_chain_high
xcnm A gnm VDDP VSSP bridge_chain_low
xcnp B gnp VDDP VSSP bridge_chain_low
xchm B gpm VDDP VSSP bridge_chain_high

* switches
* high sides, 1.0 ohm at slow_hot, 7 um fingers
xswpp OUTP gpp VDDP VDDP sg13_lv_pmos w=2800u l=0.13u ng=400
xswpm OUTM gpm VDDP VDDP sg13_lv_pmos w=2800u l=0.13u ng=400
* low sides, 0.9 ohm at slow_hot, 6 um fingers
xswnp OUTP gnp VSSP VSSP sg13_lv_nmos w=900u l=0.13u ng=150
xswnm OUTM gnm VSSP VSSP sg13_lv_nmos w=900u l=0.13u ng=150

* sense buffers on the analog rail
* Each reads its high-side gate, so SENSP is high exactly while the OUTP high side is driven on.
* minimum first stage on the gate net, then taper 2
xsp1 gpp sp1 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsp2 sp1 sp2 VDDA VSSA bridge_inv wn=1u wp=2u
xsp3 sp2 SENSP VDDA VSSA bridge_inv wn=2u wp=4u
xsm1 gpm sm1 VDDA VSSA bridge_inv wn=0.5u wp=1u
xsm2 sm1 sm2 VDDA VSSA bridge_inv wn=1u wp=2u
xsm3 sm2 SENSM VDDA VSSA bridge_inv wn=2u wp=4u

* bridge rail decoupling, 8 x 12 pF
* The load current reverses in the VDDP and VSSP pins at every dead time. With 1 nH pins and no
* decap the rail rang between 0.65 and 1.85 V at tt; with 97 pF it stays within 1.03 to 1.36 V.
xdec1 VDDP VSSP cap_cmim w=90u l=90u
xdec2 VDDP VSSP cap_cmim w=90u l=90u
xdec3 VDDP VSSP cap_cmim w=90u l=90u
xdec4 VDDP VSSP cap_cmim w=90u l=90u
xdec5 VDDP VSSP cap_cmim w=90u l=90u
xdec6 VDDP VSSP cap_cmim w=90u l=90u
xdec7 VDDP VSSP cap_cmim w=90u l=90u
xdec8 VDDP VSSP cap_cmim w=90u l=90u
* decap bottom plates to substrate, about 10%
xwdec VSSP VSSA cparasitic c=10p

* wire loads: gate nets run along the switch arrays
xwgpp gpp VSSP cparasitic c=100f
xwgnp gnp VSSP cparasitic c=50f
xwgpm gpm VSSP cparasitic c=100f
xwgnm gnm VSSP cparasitic c=50f
xwa A VSSA cparasitic c=10f
xwb B VSSA cparasitic c=10f
xwoutp OUTP VSSP cparasitic c=100f
xwoutm OUTM VSSP cparasitic c=100f

.ends bridge
