model_bridge: switch resistance, dead-time step past the rails and output delay at a steady 8 mW

* timing, and a start at the load's steady state (0.537 V, 14.9 mA)
.param tper=1.6u tdead=5n vc0=0.537 iload=14.9m lout=100u
.param ta={tper/2*(1 + (vc0 + 0.04)/vdd)} tb={tper-ta-2*tdead}
.param ripple={(vdd/2 - vc0/2)*ta/lout}
.param il0={iload - ripple/2}

* supply and ground pins, 0.1 ohm and 1 nH each
vsp extp 0 {vdd}
rpinp extp xp 0.1
lpinp xp vddp 1n ic={-il0}
vsa exta 0 {vdd}
rpina exta xa 0.1
lpina xa vdda 1n
rpins 0 xs 0.1
lpins xs vssp 1n ic={il0}
rpinz 0 xz 0.1
lpinz xz vssa 1n

* A and B: non-overlapping pulses through 100 ohm into a comparator-sized output inverter
vpa pa 0 pulse({vdd} 0 {tdead} 1n 1n {ta-1n} {tper})
vpb pb 0 pulse({vdd} 0 {2*tdead+ta} 1n 1n {tb-1n} {tper})
rpa pa pai 100
rpb pb pbi 100
xda a pai vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xna a pai vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
xdb b pbi vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xnb b pbi vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
ca a 0 20f
cb b 0 20f

xdut vdda vssa vddp vssp a b outp outm sensp sensm bridge
csp sensp 0 50f
csm sensm 0 50f

* output pins, inductors with their Q = 20 loss, load
rop outp xop 0.1
lop xop np 1n ic={il0}
rom outm xom 0.1
lom xom nm 1n ic={-il0}
llp np lp {lout} ic={il0}
rqp np lp 7.85k
llm nm lm {lout} ic={-il0}
rqm nm lm 7.85k
cload lp lm 80n
rload lp lm 36

.ic v(vddp)={vdd} v(vdda)={vdd} v(lp)={vdd/2+vc0/2} v(lm)={vdd/2-vc0/2} v(outm)={vdd}
.csparam tper={tper}
.csparam ta={ta}
.csparam tb={tb}
.csparam tdead={tdead}
.csparam supply={vdd}

.control
save v(a) v(b) v(outp) v(outm) v(vddp) v(vssp) i(lop) i(lom)
tran 0.2n 6.4u 0 0.2n uic
let vh = supply/2
let tedge = 3*tper

* switch resistance mid-A and mid-B of the last period
let tmida = tedge + tdead + ta/2
let tmidb = tedge + 2*tdead + ta + tb/2
let rhp = (v(vddp) - v(outp))/i(lop)
let rlm = (v(outm) - v(vssp))/(-i(lom))
let rlp = (v(vssp) - v(outp))/i(lop)
let rhm = (v(outm) - v(vddp))/(-i(lom))
meas tran ron_high_p find rhp at=$&tmida
meas tran ron_low_m find rlm at=$&tmida
meas tran ron_low_p find rlp at=$&tmidb
meas tran ron_high_m find rhm at=$&tmidb
meas tran load_a find i(lop) at=$&tmida

* outputs past their rails in the dead time after A falls: OUTP below VSSP, OUTM above VDDP
* The parked gates let the outputs leave their rails late at the slow corners (OUTP was still
* 0.8 V above VSSP mid dead time at slow_cold), so each takes its peak from A falling until
* 3 ns after B rises.
let tfall = tedge + tdead + ta
let tdone = tfall + tdead + 3n
let dlow = v(vssp) - v(outp)
let dhigh = v(outm) - v(vddp)
meas tran diode_low max dlow from=$&tfall to=$&tdone
meas tran diode_high max dhigh from=$&tfall to=$&tdone

* A rising switches both outputs hard; A falling hands them to the diodes
meas tran outp_rise trig v(a) val=$&vh rise=1 td=$&tedge targ v(outp) val=$&vh rise=1 td=$&tedge
meas tran outm_fall trig v(a) val=$&vh rise=1 td=$&tedge targ v(outm) val=$&vh fall=1 td=$&tedge
meas tran outp_fall trig v(a) val=$&vh fall=1 td=$&tedge targ v(outp) val=$&vh fall=1 td=$&tedge

let ron_high_ohm = (ron_high_p + ron_high_m)/2
let ron_low_ohm = (ron_low_p + ron_low_m)/2
let diode_v = (diode_low + diode_high)/2
let bridge_delay_s = (outp_rise + outm_fall)/2
let bridge_off_delay_s = outp_fall
echo "load_current_a = $&load_a"
echo "ron_high_ohm = $&ron_high_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
echo "diode_v = $&diode_v"
echo "bridge_delay_s = $&bridge_delay_s"
echo "bridge_off_delay_s = $&bridge_off_delay_s"
.endc
.end
