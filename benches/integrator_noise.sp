dabtrim integrator noise: the first integrator alone, referred to the load
* DIN is static, so the stream's own switching noise is not in this estimate.

vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10

* bias currents in place of the master current source, I0 = VDD/(2 R0) with R0 = 160k
* They are noiseless, so this deck holds the integrator's own noise only.
iibint vdda ibint {vdd/320k}
iibfb vdda ibfb {vdd/320k}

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

* The extracted netlist needs a start near the virtual-ground level at slow_cold. Without it,
* gmin stepping fails on the series Rin and Rfb segments and source stepping ends on a false
* operating point.
.nodeset v(vgp)={(0.45+vdd/2)/2} v(vgm)={(0.45+vdd/2)/2} v(intp)={vdd/2} v(intm)={vdd/2}

xint vdda 0 vref din outp outm vgp vgm intp intm ibint ibfb integrator

* next stage: R2 || Cz into OTA2's virtual grounds at VDD/2, and wire
vg2 vg2 0 {vdd/2}
xr2p intp vg2 0 rppd w=0.5u l=117.5u b=19
xr2m intm vg2 0 rppd w=0.5u l=117.5u b=19
xczp intp vg2 cap_cmim w=57.7u l=57.7u
xczm intm vg2 cap_cmim w=57.7u l=57.7u
xwintp intp 0 cparasitic c=760f
xwintm intm 0 cparasitic c=760f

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
