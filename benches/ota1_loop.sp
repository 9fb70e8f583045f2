OTA1 differential loop gain in the integrator, Middlebrook double injection

.include cells/ota1.spice
.include cells/assist.spice
.include cells/input_dac.spice
.include cells/integrator.spice

* supplies and master current stand-in
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fibint 0 ibint vmsense 1
fibfb 0 ibfb vmsense 1

* static inputs: DIN high, OUTP high
* OUTP/OUTM sit at VDD/2 +- VREF/2, which balances DIN high, plus the servo.
vdin din 0 {vdd}
bop ops 0 v={vdd/2+vref/2}+v(servo)/2
rop ops outp 2
bom oms 0 v={vdd/2-vref/2}-v(servo)/2
rom oms outm 2

* The operating point found a false solution with the virtual grounds tens of kilovolts away
* at the ss_bcs_cold crossing. A nodeset on the virtual grounds and outputs alone left it there
* and gave false solutions at three of the four locked corners too; with the servo held at zero
* as well it holds at the four corners and the three crossings.
.nodeset v(vgp)={(0.45+vdd/2)/2} v(vgm)={(0.45+vdd/2)/2} v(intp)={vdd/2} v(intm)={vdd/2} v(sint)=0

* the integrator leaf, opened at the OTA1 inputs
xdac vdda 0 vref din vgp vgm dt dc input_dac
xassist vdda 0 vref dt dc outp outm intp intm ccp ccm milp milm ibfb assist
xnetwork 0 outp outm vgp vgm intp intm integrator_network
xota vdda 0 inp inm intp intm ccp ccm milp milm ibint ota1

* probe: voltage injection between the virtual ground and the gate, current
* injection at the gate side, in antiphase on the two halves
vinjp bp vgp dc 0 ac 0.5
vyp bp inp 0
iinjp 0 bp dc 0 ac 0
vinjm bm vgm dc 0 ac 0.5 180
vym bm inm 0
iinjm 0 bm dc 0 ac 0 180

* loads: wire, R2 || Cz into OTA2 virtual grounds held at VDD/2
vg2 vg2 0 {vdd/2}
xwvgp vgp 0 cparasitic c=15f
xwvgm vgm 0 cparasitic c=15f
xwintp intp 0 cparasitic c=10f
xwintm intm 0 cparasitic c=10f
xr2p intp vg2 0 rppd w=0.5u l=235u b=9
xr2m intm vg2 0 rppd w=0.5u l=235u b=9
xczp intp vg2 cap_cmim w=57.675u l=57.675u
xczm intm vg2 cap_cmim w=57.675u l=57.675u

* DC servo, crossover 0.3 Hz
bsi 0 sint i=2.36e-6*(v(intp)-v(intm))
csi sint 0 1
rsi sint 0 1e12
bservo servo 0 v=v(sint)+7.5e-6*(v(intp)-v(intm))

.csparam vddc={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vgp) v(vgm) v(bp) v(bm) v(intp) v(intm) i(vinjp) i(vinjm) i(vyp) i(vym) v(servo)
op
wrdata op.dat v(intp) v(intm) v(vgp) v(vgm)
let op_int_cm = (v(intp)+v(intm))/2
let op_int_diff_mv = 1e3*(v(intp)-v(intm))
let op_vg_cm = (v(vgp)+v(vgm))/2
let hi = max(v(intp), v(intm))
let lo = min(v(intp), v(intm))
echo "op_int_cm = $&op_int_cm"
echo "op_int_diff_mv = $&op_int_diff_mv"
echo "op_vg_cm = $&op_vg_cm"
set railed = 0
if (hi > vddc-0.1) or (lo < 0.1)
  set railed = 1
end

* voltage injection
ac dec 20 10 1g
let tv = -(v(vgp)-v(vgm))/(v(bp)-v(bm))
set vplot = $curplot

* current injection
alter vinjp acmag = 0
alter vinjm acmag = 0
alter iinjp acmag = 0.5
alter iinjm acmag = 0.5
ac dec 20 10 1g
let ti = (i(vinjp)-i(vinjm))/(i(vyp)-i(vym))
let tvv = {$vplot}.tv
let T = (tvv*ti-1)/(tvv+ti+2)
wrdata loop.dat T

let tmag = abs(T)
let tph = 180/pi*cph(T)
meas ac fc_hz when tmag=1 fall=1
meas ac phase_fc find tph at=fc_hz
let tdb = db(T)
meas ac t_1khz_db find tdb at=1e3
let pm_deg = 180+phase_fc
let fc_mhz = fc_hz/1e6
if $railed
  echo "error: an OTA1 output is railed, no figures"
else
  echo "pm_meas_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
  echo "t_1khz_db = $&t_1khz_db"
end
.endc
.end
