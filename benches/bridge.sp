bridge with its load: switch resistance, chain timing, idle current and efficiency

* timing, and a start near the load's steady state
.param tper=1.6u tdead=3n ta={tper/2-tdead} tb={tper-ta-2*tdead}
.param lout=100u vc0=0 iload=0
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

* sense loads: wire, then the pin path
csp sensp 0 30f
csm sensm 0 30f
rsp sensp spin 100
rsm sensm smin 100
cspin spin 0 20f
csmin smin 0 20f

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
.csparam supply={vdd}

.control
save v(a) v(b) v(xdut.gpp) v(xdut.gnp) v(xdut.gpm) v(xdut.gnm) v(outp) v(outm) v(lp) v(lm) v(vddp) v(vssp) v(sensp) v(sensm) v(xdut.vnlevel) v(xdut.vplevel) i(vsp) i(vsa) i(lop) i(lom)
let t1 = 2*tper
let t2 = 4*tper
let vh = supply/2
let tlast = t2 - 1n
* A-high time for about 8 mW in 36 ohm (0.537 V, 14.9 mA), with 40 mV for switches, pins and diodes
let ta8 = tper/2*(1 + (0.537 + 0.04)/supply)
* idle runs at the shortest dead time (3 ns, fast_cold) and the load at the longest (8 ns, slow_hot)
let tdead = 8n
let tdead_short = 3n

* idle: 50% duty
tran 0.2n $&t2 0 1n uic
meas tran isp avg i(vsp) from=$&t1 to=$&t2
meas tran isa avg i(vsa) from=$&t1 to=$&t2
let pout = v(outp)*i(lop) + v(outm)*i(lom)
meas tran pouta avg pout from=$&t1 to=$&t2
let idle_ua = -(isp + isa)*1e6
let idle_sw_ua = (-(isp + isa)*supply - pouta)/supply*1e6
echo "idle_supply_ua = $&idle_ua"
echo "idle_switching_ua = $&idle_sw_ua"

* steady load near 8 mW
alterparam ta = $&ta8
alterparam tdead = $&tdead
alterparam vc0=0.537
alterparam iload=14.9m
reset
tran 0.2n $&t2 0 1n uic

meas tran isp avg i(vsp) from=$&t1 to=$&t2
meas tran isa avg i(vsa) from=$&t1 to=$&t2
let pl = (v(lp) - v(lm))^2/36
meas tran pload avg pl from=$&t1 to=$&t2
let pin = -(isp + isa)*supply
let eff = pload/pin*100
let pload_mw = pload*1e3
* the other blocks' budget (integrator 100, carrier 40, comparator 60, bias 10 uA) gives an estimate for the macro
let eff_macro = pload/(pin + 210e-6*supply)*100
echo "load_power_mw = $&pload_mw"
echo "efficiency_bridge_pct = $&eff"
echo "efficiency_macro_estimate_pct = $&eff_macro"
* drift of the load voltage over the window, to show the start was near the steady state
let vload = v(lp) - v(lm)
meas tran vload_start find vload at=$&t1
meas tran vload_end find vload at=$&tlast
let drift = (vload_end - vload_start)*1e3
echo "load_drift_mv = $&drift"

* bridge rail bounce behind the supply pins
let vrail = v(vddp) - v(vssp)
meas tran rail_min min vrail from=$&t1 to=$&t2
meas tran rail_max max vrail from=$&t1 to=$&t2

* switch stress, drain less source and drain less gate of the four switches
let pp_ds = abs(v(outp) - v(vddp))
meas tran pp_ds_8mw max pp_ds from=$&t1 to=$&t2
let pp_dg = abs(v(outp) - v(xdut.gpp))
meas tran pp_dg_8mw max pp_dg from=$&t1 to=$&t2
let pm_ds = abs(v(outm) - v(vddp))
meas tran pm_ds_8mw max pm_ds from=$&t1 to=$&t2
let pm_dg = abs(v(outm) - v(xdut.gpm))
meas tran pm_dg_8mw max pm_dg from=$&t1 to=$&t2
let np_ds = abs(v(outp) - v(vssp))
meas tran np_ds_8mw max np_ds from=$&t1 to=$&t2
let np_dg = abs(v(outp) - v(xdut.gnp))
meas tran np_dg_8mw max np_dg from=$&t1 to=$&t2
let nm_ds = abs(v(outm) - v(vssp))
meas tran nm_ds_8mw max nm_ds from=$&t1 to=$&t2
let nm_dg = abs(v(outm) - v(xdut.gnm))
meas tran nm_dg_8mw max nm_dg from=$&t1 to=$&t2
let switch_peak_8mw = max(max(max(pp_ds_8mw, pp_dg_8mw), max(pm_ds_8mw, pm_dg_8mw)), max(max(np_ds_8mw, np_dg_8mw), max(nm_ds_8mw, nm_dg_8mw)))
echo "switch_peak_8mw_v = $&switch_peak_8mw"

* switch resistance mid-A and mid-B of the last period
let tb = tper - ta8 - 2*tdead
let tmida = 3*tper + tdead + ta8/2
let tmidb = 3*tper + 2*tdead + ta8 + tb/2
let rhp = (v(vddp) - v(outp))/i(lop)
let rlm = (v(outm) - v(vssp))/(-i(lom))
let rlp = (v(vssp) - v(outp))/i(lop)
let rhm = (v(outm) - v(vddp))/(-i(lom))
meas tran ron_high_p find rhp at=$&tmida
meas tran ron_low_m find rlm at=$&tmida
meas tran ron_low_p find rlp at=$&tmidb
meas tran ron_high_m find rhm at=$&tmidb
let ron_worst = max(max(ron_high_p, ron_low_m), max(ron_low_p, ron_high_m))
echo "ron_worst_ohm = $&ron_worst"

* gate delays in the last period, from A or B at half swing to each switch gate a quarter of the
* supply from its on rail, because in the dead time the gates rest on levels near threshold
let tedge = 3*tper
let vq = supply/4
let vq3 = 3*supply/4
meas tran on_hp trig v(a) val=$&vh rise=1 td=$&tedge targ v(xdut.gpp) val=$&vq fall=1 td=$&tedge
meas tran on_lm trig v(a) val=$&vh rise=1 td=$&tedge targ v(xdut.gnm) val=$&vq3 rise=1 td=$&tedge
meas tran on_lp trig v(b) val=$&vh rise=1 td=$&tedge targ v(xdut.gnp) val=$&vq3 rise=1 td=$&tedge
meas tran on_hm trig v(b) val=$&vh rise=1 td=$&tedge targ v(xdut.gpm) val=$&vq fall=1 td=$&tedge
meas tran off_hp trig v(a) val=$&vh fall=1 td=$&tedge targ v(xdut.gpp) val=$&vq rise=1 td=$&tedge
meas tran off_lm trig v(a) val=$&vh fall=1 td=$&tedge targ v(xdut.gnm) val=$&vq3 fall=1 td=$&tedge
meas tran off_lp trig v(b) val=$&vh fall=1 td=$&tedge targ v(xdut.gnp) val=$&vq3 fall=1 td=$&tedge
meas tran off_hm trig v(b) val=$&vh fall=1 td=$&tedge targ v(xdut.gpm) val=$&vq rise=1 td=$&tedge
let on_max = max(max(on_hp, on_lm), max(on_lp, on_hm))
let on_min = min(min(on_hp, on_lm), min(on_lp, on_hm))
let off_max = max(max(off_hp, off_lm), max(off_lp, off_hm))
let off_min = min(min(off_hp, off_lm), min(off_lp, off_hm))
let skew = max(on_max - on_min, off_max - off_min)*1e9
let gate_on_ns = on_max*1e9
let gate_off_ns = off_max*1e9
echo "chain_skew_ns = $&skew"
echo "gate_on_delay_ns = $&gate_on_ns"
echo "gate_off_delay_ns = $&gate_off_ns"

* dead-time gate levels, each against its own rail
let level_n = v(xdut.vnlevel) - v(vssp)
let level_p = v(vddp) - v(xdut.vplevel)
meas tran level_n_min min level_n from=$&t1 to=$&t2
meas tran level_n_max max level_n from=$&t1 to=$&t2
meas tran level_p_min min level_p from=$&t1 to=$&t2
meas tran level_p_max max level_p from=$&t1 to=$&t2

* output edges: A rising drives OUTP up and OUTM down; A falling hands the load current to the body diodes
meas tran outp_rise trig v(a) val=$&vh rise=1 td=$&tedge targ v(outp) val=$&vh rise=1 td=$&tedge
meas tran outm_fall trig v(a) val=$&vh rise=1 td=$&tedge targ v(outm) val=$&vh fall=1 td=$&tedge
meas tran outp_fall trig v(a) val=$&vh fall=1 td=$&tedge targ v(outp) val=$&vh fall=1 td=$&tedge
let d1 = outp_rise*1e9
let d2 = outm_fall*1e9
let d3 = outp_fall*1e9
echo "delay_a_outp_rise_ns = $&d1"
echo "delay_a_outm_fall_ns = $&d2"
echo "delay_a_outp_fall_ns = $&d3"

* sense outputs
meas tran sp_rise trig v(a) val=$&vh rise=1 td=$&tedge targ v(sensp) val=$&vh rise=1 td=$&tedge
meas tran sp_fall trig v(a) val=$&vh fall=1 td=$&tedge targ v(sensp) val=$&vh fall=1 td=$&tedge
meas tran sm_rise trig v(b) val=$&vh rise=1 td=$&tedge targ v(sensm) val=$&vh rise=1 td=$&tedge
meas tran sm_fall trig v(b) val=$&vh fall=1 td=$&tedge targ v(sensm) val=$&vh fall=1 td=$&tedge
let s1 = sp_rise*1e9
let s2 = sp_fall*1e9
let s3 = sm_rise*1e9
let s4 = sm_fall*1e9
echo "sensp_rise_delay_ns = $&s1"
echo "sensp_fall_delay_ns = $&s2"
echo "sensm_rise_delay_ns = $&s3"
echo "sensm_fall_delay_ns = $&s4"
* the lower of the two sense outputs must stay near ground: they are never high together
let lower = (v(sensp) + v(sensm) - abs(v(sensp) - v(sensm)))/2
meas tran sense_both_max max lower from=$&t1 to=$&t2
echo "sense_both_high_max_v = $&sense_both_max"

* 90% of full scale, 25 mA, at the shortest dead time
let ta_full = tper/2*(1 + (0.9 + 0.06)/supply)
alterparam ta = $&ta_full
alterparam tdead = $&tdead_short
alterparam vc0=0.9
alterparam iload=25m
reset
tran 0.2n $&t2 0 1n uic
let pp_ds = abs(v(outp) - v(vddp))
meas tran pp_ds_full max pp_ds from=$&t1 to=$&t2
let pp_dg = abs(v(outp) - v(xdut.gpp))
meas tran pp_dg_full max pp_dg from=$&t1 to=$&t2
let pm_ds = abs(v(outm) - v(vddp))
meas tran pm_ds_full max pm_ds from=$&t1 to=$&t2
let pm_dg = abs(v(outm) - v(xdut.gpm))
meas tran pm_dg_full max pm_dg from=$&t1 to=$&t2
let np_ds = abs(v(outp) - v(vssp))
meas tran np_ds_full max np_ds from=$&t1 to=$&t2
let np_dg = abs(v(outp) - v(xdut.gnp))
meas tran np_dg_full max np_dg from=$&t1 to=$&t2
let nm_ds = abs(v(outm) - v(vssp))
meas tran nm_ds_full max nm_ds from=$&t1 to=$&t2
let nm_dg = abs(v(outm) - v(xdut.gnm))
meas tran nm_dg_full max nm_dg from=$&t1 to=$&t2
let switch_peak_full = max(max(max(pp_ds_full, pp_dg_full), max(pm_ds_full, pm_dg_full)), max(max(np_ds_full, np_dg_full), max(nm_ds_full, nm_dg_full)))
let vload = v(lp) - v(lm)
meas tran vload_full avg vload from=$&t1 to=$&t2
let vrail = v(vddp) - v(vssp)
meas tran rail_min_full min vrail from=$&t1 to=$&t2
meas tran rail_max_full max vrail from=$&t1 to=$&t2
echo "switch_peak_full_v = $&switch_peak_full"
.endc
.end
