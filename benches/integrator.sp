integrator leaf at its loads: idle stream, bridge squares, DC servo

* OTA1 and the assistants alone, beside the integrator under test, come from the schematics
.include cells/ota1.spice
.include cells/assist.spice

.param tbit=48.828125n tcar=1.6u

* supplies
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10

* master current stand-in: VDD/2 over a 160 kohm rppd, copied into IBINT and IBFB
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fibint 0 ibint vmsense 1
fibfb 0 ibfb vmsense 1

* idle stream 0101..., 1 ns edges through 100 ohm; DIN starts high
vdin dins 0 pulse({vdd} 0 {tbit-0.5n} 1n 1n {tbit-1n} {2*tbit})
rdin dins din 100

* bridge stand-in
* Squares through 2 ohm with 1 ns edges. The pwl term holds OUTP/OUTM at VDD/2 +- VREF/2
* for the operating point, which balances
* DIN held high, so the servo starts near the switching average. The first bridge
* edge comes a quarter period in, so the ripple is centred on the operating point.
vop1 op1 0 pulse({vdd} 0 {tcar/4-0.5n} 1n 1n {tcar/2-1n} {tcar})
vop2 op2 op1 pwl(0 {-(vdd-vref)/2} 1n 0)
bop3 op3 op2 v=v(servo)/2
rop op3 outp 2
vom1 om1 0 pulse(0 {vdd} {tcar/4-0.5n} 1n 1n {tcar/2-1n} {tcar})
vom2 om2 om1 pwl(0 {(vdd-vref)/2} 1n 0)
bom3 om3 om2 v=-v(servo)/2
rom om3 outm 2

* device under test
xdut vdda 0 vref din outp outm vgp vgm intp intm ibint ibfb integrator

* loads: wire, R2 || Cz into OTA2 virtual grounds held at VDD/2
vg2 vg2 0 {vdd/2}
xwvgp vgp 0 cparasitic c=15f
xwvgm vgm 0 cparasitic c=15f
xwintp intp 0 cparasitic c=10f
xwintm intm 0 cparasitic c=10f
xwop outp 0 cparasitic c=30f
xwom outm 0 cparasitic c=30f
xr2p intp vg2 0 rppd w=0.5u l=235u b=9
xr2m intm vg2 0 rppd w=0.5u l=235u b=9
xczp intp vg2 cap_cmim w=57.675u l=57.675u
xczm intm vg2 cap_cmim w=57.675u l=57.675u

* DC servo, crossover 0.3 Hz, zero 0.05 Hz
* Proportional plus integral, because the integrator already gives -90 degrees. The
* integral's DC gain is held at 2400 (1 Gohm across 1 F, a pole far below any run), because
* at 2.4e6 the operating point's Newton steps ran into nan at slow_cold and at ss_bcs_cold.
bsi 0 sint i=2.36e-6*(v(intp)-v(intm))
csi sint 0 1
rsi sint 0 1e9
bservo servo 0 v=v(sint)+7.5e-6*(v(intp)-v(intm))

* assistants alone, static, outputs held at VDD/2
vdd2 vdda2 0 {vdd}
* They give the assistant currents for the error figures.
xast vdda2 0 vref adt adc asp asm aintp aintm accp accm amilp amilm aibfb assist
vadt adt 0 {vdd}
vadc adc 0 0
vasp asp 0 {vdd}
vasm asm 0 0
vaip aintp 0 {vdd/2}
vaim aintm 0 {vdd/2}
vcap accp 0 {vdd/2}
vcam accm 0 {vdd/2}
vamp amilp 0 0.35
vamm amilm 0 0.35
faibfb 0 aibfb vmsense 1
* Rin copy for the signal current it stands for
xrin1 rin rin1 0 rppd w=1u l=97.31u b=0
xrin2 rin1 rin2 0 rppd w=1u l=97.31u b=0
xrin3 rin2 rin3 0 rppd w=1u l=97.31u b=0
xrin4 rin3 rin4 0 rppd w=1u l=97.31u b=0
xrin5 rin4 rin5 0 rppd w=1u l=97.31u b=0
xrin6 rin5 rin6 0 rppd w=1u l=97.31u b=0
xrin7 rin6 rin7 0 rppd w=1u l=97.31u b=0
xrin8 rin7 0 0 rppd w=1u l=97.31u b=0
vrin rin 0 1

* OTA1 alone, open loop in AC, DC held through the inductors
xol vdda2 0 olp olm olop olom olcp olcm olmp olmm ibol ota1
fibol 0 ibol vmsense 1
bolp olpd 0 v=v(vgcm)-0.5*(v(olop)-v(olom))
bolm olmd 0 v=v(vgcm)+0.5*(v(olop)-v(olom))
lolp olpd olp 1g
lolm olmd olm 1g
vgcm vgcm 0 {(vref/2+vdd/2)/2}
vacp acp 0 dc 0 ac 0.5
vacm acm 0 dc 0 ac -0.5
colp acp olp 1
colm acm olm 1
xolr2p olop vg2 0 rppd w=0.5u l=235u b=9
xolr2m olom vg2 0 rppd w=0.5u l=235u b=9
xolczp olop vg2 cap_cmim w=57.675u l=57.675u
xolczm olom vg2 cap_cmim w=57.675u l=57.675u
xolc1p olop 0 cap_cmim w=115.35u l=115.35u
xolc1m olom 0 cap_cmim w=115.35u l=115.35u

.csparam vddc={vdd}
.csparam vrefc={vref}
.csparam c1=20e-12
.csparam cz=5e-12
.csparam cc=6.25e-12

.control
set wr_singlescale
set wr_vecnames
save v(din) v(outp) v(vgp) v(vgm) v(intp) v(intm) i(vdd) i(vref) v(servo) i(vaip) i(vaim) i(vcap) i(vcam) i(vamp) i(vamm) i(vrin) i(vmsense)
save v(olop) v(olom)

* assistant currents in four static states
* A source's current enters at its plus node, so i(vaip) is the current
* pushed into INTP. Plots change with each analysis, so results are kept
* in variables.
op
let x = -1/i(vrin)
set rin_ohm = "$&x"
let x = i(vmsense)
set i0 = "$&x"
let x = (i(vaip)-i(vaim))/2
set d11 = "$&x"
let x = (i(vamp)-i(vamm))/2
set m11 = "$&x"
let x = (i(vcap)-i(vcam))/2
set c11 = "$&x"
alter vadt dc = 0
alter vadc dc = $&vddc
op
let x = (i(vaip)-i(vaim))/2
set d01 = "$&x"
let x = (i(vamp)-i(vamm))/2
set m01 = "$&x"
let x = (i(vcap)-i(vcam))/2
set c01 = "$&x"
alter vasp dc = 0
alter vasm dc = $&vddc
op
let x = (i(vaip)-i(vaim))/2
set d00 = "$&x"
let x = (i(vamp)-i(vamm))/2
set m00 = "$&x"
let x = (i(vcap)-i(vcam))/2
set c00 = "$&x"
alter vadt dc = $&vddc
alter vadc dc = 0
op
let x = (i(vaip)-i(vaim))/2
set d10 = "$&x"
let x = (i(vamp)-i(vamm))/2
set m10 = "$&x"
let x = (i(vcap)-i(vcam))/2
set c10 = "$&x"

* OTA1 open loop
ac dec 20 1 1g
let adiff = v(olop)-v(olom)
let amag = abs(adiff)
let adb = db(adiff)
meas ac gain_db find adb at=10
meas ac ugf_hz when amag=1 fall=1
set ota1_dc_gain_db = "$&gain_db"
let x = ugf_hz/1e6
set ota1_ugf_mhz = "$&x"

* operating point and a few carrier periods
tran 0.5n 9.2u
let vgp0 = v(vgp)[0]
let vgm0 = v(vgm)[0]
let intp0 = v(intp)[0]
let intm0 = v(intm)[0]
let op_vg_cm = (vgp0+vgm0)/2
let op_int_cm = (intp0+intm0)/2
let op_int_diff_mv = (intp0-intm0)*1e3
let op_servo = v(servo)[0]
meas tran intp_max max v(intp) from=2u to=5.2u
meas tran intp_min min v(intp) from=2u to=5.2u
meas tran intm_max max v(intm) from=2u to=5.2u
meas tran intm_min min v(intm) from=2u to=5.2u
meas tran vgp_max max v(vgp) from=2u to=5.2u
meas tran vgp_min min v(vgp) from=2u to=5.2u
meas tran vgm_max max v(vgm) from=2u to=5.2u
meas tran vgm_min min v(vgm) from=2u to=5.2u
meas tran idd avg i(vdd) from=2u to=5.2u
meas tran iref avg i(vref) from=2u to=5.2u
let top = max(intp_max, intm_max)
let bottom = min(intp_min, intm_min)
let vg_top = max(vgp_max, vgm_max)
let vg_bottom = min(vgp_min, vgm_min)
let int_headroom_mv = 1e3*min(vddc-top, bottom)
let vgdiff = v(vgp) - v(vgm)
let din = v(din)
let outp = v(outp)
wrdata edges.dat din outp vgdiff
let conductance = 1/$rin_ohm + 1/$rin_ohm
echo "$&conductance $&vddc" > conductance.txt
let ota1_ripple_mv = 1e3*max(intp_max-intp_min, intm_max-intm_min)
let vg_ripple_mv = 1e3*(vgp_max-vgp_min)
let supply_ua = -idd*1e6
let vref_ua = -iref*1e6
let bias_in_ua = 2e6*$i0
let master_ua = 1e6*$i0
let ia = (($d11)-($d01)+($d10)-($d00))/4
let ifb = (($d00)-($d01)+($d10)-($d11))/4
let ima = (($m11)-($m01)+($m10)-($m00))/4
let imf = (($m00)-($m01)+($m10)-($m11))/4
let ia_ideal = (vrefc/2)/$rin_ohm*(c1+cz)/c1
let ifb_ideal = (vddc/2)/$rin_ohm*(c1+cz)/c1
let ica = (($c11)-($c01)+($c10)-($c00))/4
let icf = (($c00)-($c01)+($c10)-($c11))/4
let ica_ideal = (vrefc/2)/$rin_ohm*cc/c1
let icf_ideal = (vddc/2)/$rin_ohm*cc/c1
let ima_ideal = -(vrefc/2)/$rin_ohm*cc/c1
let imf_ideal = -(vddc/2)/$rin_ohm*cc/c1
let assist_in_ua = ia*1e6
let assist_fb_ua = ifb*1e6
let assist_in_err_pct = 100*(ia/ia_ideal-1)
let assist_fb_err_pct = 100*(ifb/ifb_ideal-1)
let assist_in_miller_err_pct = 100*(max(abs(ima/ima_ideal-1), abs(ica/ica_ideal-1)))
let assist_fb_miller_err_pct = 100*(max(abs(imf/imf_ideal-1), abs(icf/icf_ideal-1)))

echo "op_vg_cm = $&op_vg_cm"
echo "op_int_cm = $&op_int_cm"
echo "op_int_diff_mv = $&op_int_diff_mv"
echo "op_servo = $&op_servo"
echo "int_headroom_mv = $&int_headroom_mv"
* a false operating point shows at the virtual grounds, the servo or the supply current
if (top > vddc-0.1) or (bottom < 0.1)
  echo "error: an OTA1 output is railed, no figures"
else
if (vg_top > vddc-0.1) or (vg_bottom < 0.1) or (abs(op_servo) > 0.1) or (supply_ua < 10) or (supply_ua > 1000)
  echo "error: the virtual grounds, the servo or the supply current are off their operating point, no figures"
else
  echo "supply_ua = $&supply_ua"
  echo "bias_in_ua = $&bias_in_ua"
  echo "vref_ua = $&vref_ua"
  echo "master_ua = $&master_ua"
  echo "assist_in_ua = $&assist_in_ua"
  echo "assist_fb_ua = $&assist_fb_ua"
  echo "assist_in_err_pct = $&assist_in_err_pct"
  echo "assist_fb_err_pct = $&assist_fb_err_pct"
  echo "assist_in_miller_err_pct = $&assist_in_miller_err_pct"
  echo "assist_fb_miller_err_pct = $&assist_fb_miller_err_pct"
  echo "ota1_ripple_mv = $&ota1_ripple_mv"
  echo "vg_ripple_mv = $&vg_ripple_mv"
  echo "ota1_dc_gain_db = $ota1_dc_gain_db"
  echo "ota1_ugf_mhz = $ota1_ugf_mhz"
end
end
.endc
.end
