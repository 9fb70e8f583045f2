OTA1 common-mode loop gains in the integrator, Middlebrook double injection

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

* Rin and Rfb as chains of eight bars left the operating point at tt on a false solution
* hundreds of volts away, so it starts near the virtual-ground level.
.nodeset v(vgp)={(0.45+vdd/2)/2} v(vgm)={(0.45+vdd/2)/2} v(intp)={vdd/2} v(intm)={vdd/2}

* the integrator leaf, with the two CMFB loops of OTA1 opened
xdac vdda 0 vref din vgp vgm dt dc input_dac
xassist vdda 0 vref dt dc outp outm intp intm ccp ccm milp milm ibfb assist
xnetwork 0 outp outm vgp vgm intp intm integrator_network
xota vdda 0 vgp vgm intp intm ccp ccm milp milm ibint cmb1 cmb1d cms cmsg ota1_core

* probes: first-stage CMFB opened at the load gates, output CMFB at the
* sense amplifier gate; voltage injection on the driving side, current
* injection on the gate side
vinj1 b1 cmb1d dc 0 ac 1
vy1 b1 cmb1 0
iinj1 0 b1 dc 0 ac 0
vinj2 b2 cms dc 0 ac 0
vy2 b2 cmsg 0
iinj2 0 b2 dc 0 ac 0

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
save v(vgp) v(vgm) v(intp) v(intm) v(servo) v(cmb1d) v(b1) v(cms) v(b2) i(vinj1) i(vy1) i(vinj2) i(vy2)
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

* first-stage CMFB
ac dec 20 10 1g
let tv = -v(cmb1d)/v(b1)
set vplot = $curplot
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 20 10 1g
let ti = i(vinj1)/i(vy1)
let tvv = {$vplot}.tv
let T = (tvv*ti-1)/(tvv+ti+2)
wrdata loop.dat T
let tmag = abs(T)
let tph = 180/pi*cph(T)
meas ac fc1_hz when tmag=1 fall=1
meas ac phase1 find tph at=fc1_hz
let tdb = db(T)
meas ac t1_dc_db find tdb at=10
let x = 180+phase1
set pm1 = "$&x"
let x = fc1_hz/1e6
set fc1 = "$&x"
set t1db = "$&t1_dc_db"

* output CMFB
alter iinj1 acmag = 0
alter vinj2 acmag = 1
ac dec 20 10 1g
let tv = -v(cms)/v(b2)
set vplot = $curplot
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 20 10 1g
let ti = i(vinj2)/i(vy2)
let tvv = {$vplot}.tv
let T = (tvv*ti-1)/(tvv+ti+2)
wrdata loop_out.dat T
let tmag = abs(T)
let tph = 180/pi*cph(T)
meas ac fc2_hz when tmag=1 fall=1
meas ac phase2 find tph at=fc2_hz
let tdb = db(T)
meas ac t2_dc_db find tdb at=10
let x = 180+phase2
set pm2 = "$&x"
let x = fc2_hz/1e6
set fc2 = "$&x"
set t2db = "$&t2_dc_db"

if $railed
  echo "error: an OTA1 output is railed, no figures"
else
  echo "pm_meas_deg = $pm1"
  echo "fc_mhz = $fc1"
  echo "t_10hz_db = $t1db"
  echo "pm_meas_deg = $pm2"
  echo "fc_mhz = $fc2"
  echo "t_10hz_db = $t2db"
  echo "cmfb1_pm_deg = $pm1"
  echo "cmfb_out_pm_deg = $pm2"
end
.endc
.end
