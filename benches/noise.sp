dabtrim noise: first integrator and trim DAC, referred to the load
* DIN is static, so the stream's own switching noise is not in this estimate.

vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10

* master current source with the consumers' diodes that are not here
xbias vdda 0 ibint ibfb ibcar ibcmp master_bias
xdcar ibcar ibcar 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdcmp ibcmp ibcmp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* static stream and bridge state: DIN high, OUTP high
* The far ends of Rfb sit on 2 ohm sources at VDD/2 +- VREF/2, which balances DIN high,
* moved by the servo.
vdin din 0 {vdd}
bop ops 0 v={vdd/2+vref/2}+v(servo)/2
vacp ops opa dc 0 ac 0.5
rop opa outp 2
bom oms 0 v={vdd/2-vref/2}-v(servo)/2
vacm oms oma dc 0 ac 0.5 180
rom oma outm 2

* The extracted netlist needs a start near the virtual-ground level at the ss_bcs_cold
* crossing, where the operating point otherwise ends with OTA1's outputs at a rail.
.nodeset v(vgp)={(0.45+vdd/2)/2} v(vgm)={(0.45+vdd/2)/2} v(intp)={vdd/2} v(intm)={vdd/2}

xint vdda 0 vref din outp outm vgp vgm intp intm ibint ibfb integrator

* trim code 32
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xtrim vdda 0 vref t5 t4 t3 t2 t1 t0 vgp vgm trim_dac

* next stage: R2 || Cz into OTA2's virtual grounds at VDD/2, and wire
vg2 vg2 0 {vdd/2}
xr2p intp vg2 0 rppd w=0.5u l=117.5u b=19
xr2m intm vg2 0 rppd w=0.5u l=117.5u b=19
xczp intp vg2 cap_cmim w=57.7u l=57.7u
xczm intm vg2 cap_cmim w=57.7u l=57.7u
xwintp intp 0 cparasitic c=760f
xwintm intm 0 cparasitic c=760f
xwvgp vgp 0 cparasitic c=15f
xwvgm vgm 0 cparasitic c=15f

* reference source that .noise needs, tied to nothing of the circuit
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

* bench DC servo on the integrator output, crossover about 0.3 Hz
bsi 0 sint i=2.36e-6*(v(intp)-v(intm))
csi sint 0 1
rsi sint 0 1e12
bservo servo 0 v=v(sint)+7.5e-6*(v(intp)-v(intm))

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(intp) v(intm) v(vgp) v(vgm)
ac dec 20 10 100k
let g = v(intp) - v(intm)
wrdata feedback.dat g
noise v(intp,intm) vnref dec 20 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
