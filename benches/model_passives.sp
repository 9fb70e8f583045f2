model_passives: input DAC levels, Rin and Rfb in the integrator, and the drawn capacitors
* dabtrim.blocks fills in the DAC nodes, the far ends of the drawn Rin bars, and writes
* passives.inc: copies of the drawn R2, Rtri, C1, Cz and C2, each on a source of its own.

* supplies
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 0.1

* master current stand-in, as in the integrator bench
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fibint 0 ibint vmsense 1
fibfb 0 ibfb vmsense 1

* integrator with its virtual grounds and outputs held, so the DAC and resistor currents
* come out through the sources at their operating levels
vdin din 0 {vdd}
voutp outp 0 {vdd/2}
voutm outm 0 {vdd/2}
vvgp vgp 0 {(vref+vdd)/4}
vvgm vgm 0 {(vref+vdd)/4}
vintp intp 0 {vdd/2}
vintm intm 0 {vdd/2}
xdut vdda 0 vref din outp outm vgp vgm intp intm ibint ibfb integrator

.include passives.inc

.csparam vddc={vdd}
.csparam vgc={(vref+vdd)/4}

.control
* DIN high, then low; then OUTM at both rails
* Plots change with each analysis, so results are kept in variables.
op
let x = -1/i(vtr2)
set r2 = "$&x"
let x = -1/i(vtrtri)
set rtri = "$&x"
let x = v(xdut.{dacp})
set dp1 = "$&x"
let x = v(xdut.{dacm})
set dm1 = "$&x"
let x = -i(vvgp)
set ip1 = "$&x"
alter vdin dc = 0
op
let x = v(xdut.{dacp})
set dp0 = "$&x"
let x = v(xdut.{dacm})
set dm0 = "$&x"
let x = -i(vvgp)
set ip0 = "$&x"
alter voutm dc = 0
op
let x = -i(vvgp)
set if0 = "$&x"
alter voutm dc = $&vddc
op
let x = -i(vvgp)
set if1 = "$&x"
* the far ends of Rin carry the DAC levels; the held virtual ground takes each current
let dac_high_v = ($dp1 + $dm0)/2
let dac_low_v = ($dp0 + $dm1)/2
let rin_ohm = ($dp1 - $dp0)/($ip0 - $ip1)
let rfb_ohm = vddc/($if0 - $if1)
echo "dac_high_v = $&dac_high_v"
echo "dac_low_v = $&dac_low_v"
echo "rin_ohm = $&rin_ohm"
echo "rfb_ohm = $&rfb_ohm"
echo "r2_ohm = $r2"
echo "rtri_ohm = $rtri"

* capacitors at 1 MHz
ac lin 1 1meg 1meg
let c1_f = imag(-i(vtc1))/(2*pi*1e6)
let cz_f = imag(-i(vtcz))/(2*pi*1e6)
let c2_f = imag(-i(vtc2))/(2*pi*1e6)
echo "c1_f = $&c1_f"
echo "cz_f = $&cz_f"
echo "c2_f = $&c2_f"
.endc
.end
