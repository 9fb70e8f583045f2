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

* bridge rail decoupling, 583 pF plain and 583 pF through 1.85 ohm
* The load current reverses in the VDDP and VSSP pins at every dead time, and each hard edge
* swings the outputs in about 0.2 ns. The plain bank supplies that edge's charge, because with
* the damped bank alone the rail dipped 0.28 V. The two 1 nH pins and the plain bank resonate
* near 150 MHz with a 1.85 ohm impedance, so the damper is sized to match.
xdec1 VDDP VSSP cap_cmim w=180u l=180u
xdec2 VDDP VSSP cap_cmim w=180u l=180u
xdec3 VDDP VSSP cap_cmim w=180u l=180u
xdec4 VDDP VSSP cap_cmim w=180u l=180u
xdec5 VDDP VSSP cap_cmim w=180u l=180u
xdec6 VDDP VSSP cap_cmim w=180u l=180u
xdec7 VDDP VSSP cap_cmim w=180u l=180u
xdec8 VDDP VSSP cap_cmim w=180u l=180u
xdec9 VDDP VSSP cap_cmim w=180u l=180u
xdec10 VDDP VSSP cap_cmim w=180u l=180u
xdec11 VDDP VSSP cap_cmim w=180u l=180u
xdec12 VDDP VSSP cap_cmim w=180u l=180u
xdecd1 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd2 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd3 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd4 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd5 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd6 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd7 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd8 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd9 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd10 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd11 VDDP vddp_damp cap_cmim w=180u l=180u
xdecd12 VDDP vddp_damp cap_cmim w=180u l=180u
xdamp vddp_damp VSSP VSSP rppd w=108u l=0.5u b=0
* decap bottom plates to substrate, about 10%
xwdec VSSP VSSA cparasitic c=58p
xwdecd vddp_damp VSSA cparasitic c=58p

* output clamps
* In the dead time the load current runs through a clamp, which holds the off switches to the
* rail plus about 0.3 V instead of the body diode's 0.44 to 0.56 V at 25 mA. Each clamp is 4000
* cells of 1 x 0.3 um, for 0.31 V at 25 mA (fast_cold) and 7 uA reverse at 1.32 V (tt).
xclpp OUTP VDDP VSSP schottky_nbl1 l=1u w=0.3u Nx=80 Ny=50
xclpm OUTM VDDP VSSP schottky_nbl1 l=1u w=0.3u Nx=80 Ny=50
xclnp VSSP OUTP VSSP schottky_nbl1 l=1u w=0.3u Nx=80 Ny=50
xclnm VSSP OUTM VSSP schottky_nbl1 l=1u w=0.3u Nx=80 Ny=50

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
