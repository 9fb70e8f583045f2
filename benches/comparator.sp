comparator: delay, dead time, hold time and hysteresis

vdd vdda 0 {vdd}
ibias vdda ib {vdd/(2*160k)}

* differential input about VDD/2
* Two periods of a 0.4 V pp, 625 kHz carrier-like triangle, then a 6 ns
* pulse of +-20 mV for the hold time, then a ramp of 2 mV/us up and down
* for the hysteresis.
vdiff diff 0 pwl(0 -0.2 0.8u 0.2 1.6u -0.2 2.4u 0.2 3.2u -0.2
+ 3.3u -0.02 3.5u -0.02 3.501u 0.02 3.506u 0.02 3.507u -0.02
+ 3.7u -0.02 3.8u -0.005 8.8u 0.005 13.8u -0.005)
btp tp 0 v={vdd/2}+0.5*v(diff)
btm tm 0 v={vdd/2}-0.5*v(diff)
rtp tp carp 1k
rtm tm carm 1k
xwcp carp 0 cparasitic c=8f
xwcm carm 0 cparasitic c=8f

xdut vdda 0 carp carm a b ib comparator

* each output drives the first stage of two bridge chains
xla1 a 0 vdda la1 cmpload
xla2 a 0 vdda la2 cmpload
xlb1 b 0 vdda lb1 cmpload
xlb2 b 0 vdda lb2 cmpload
xwa a 0 cparasitic c=20f
xwb b 0 cparasitic c=20f
.subckt cmpload in vss vdd out
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends cmpload

* both outputs above VDD/2
bov ov 0 v={(v(a) > vdd/2) && (v(b) > vdd/2) ? 1 : 0}

.control
set num_threads=1
save v(carp) v(carm) v(a) v(b) v(ov) i(vdd) v(vdda)
tran 0.05n 13.8u 0 0.2n
let vh = v(vdda)[0]/2
let vdiff = v(carp) - v(carm)

* triangle crossings in the second period
meas tran tup when vdiff=0 rise=1 td=1.9u
meas tran tdn when vdiff=0 fall=1 td=1.9u

* rising input: B falls, then A rises
meas tran tbf when v(b)=$&vh fall=1 td=1.9u
meas tran tar when v(a)=$&vh rise=1 td=1.9u
* falling input: A falls, then B rises
meas tran taf when v(a)=$&vh fall=1 td=2.6u
meas tran tbr when v(b)=$&vh rise=1 td=2.6u

let delay_up_ns = (tbf - tup)*1e9
let delay_down_ns = (taf - tdn)*1e9
let delay_ns = max(delay_up_ns, delay_down_ns)
let dead_time_ab_ns = (tbr - taf)*1e9
let dead_time_ba_ns = (tar - tbf)*1e9
let rise_delay_ns = max((tar - tup)*1e9, (tbr - tdn)*1e9)

* a 6 ns input pulse must still hold the decision for the blanking time
meas tran tpf when v(b)=$&vh fall=1 td=3.45u
meas tran tpa when v(a)=$&vh fall=1 td=3.45u
let hold_ns = (tpa - tpf)*1e9

* trip points on the slow ramp, where the delay adds under 0.02 mV
meas tran tslow_up when v(b)=$&vh fall=1 td=3.8u
meas tran tslow_down when v(a)=$&vh fall=1 td=8.8u
meas tran trip_up find vdiff at=tslow_up
meas tran trip_down find vdiff at=tslow_down
let hysteresis_mv = (trip_up - trip_down)*1e3
let offset_mv = (trip_up + trip_down)/2*1e3

meas tran overlap_s integ v(ov) from=0.1u to=13.8u
let overlap_ns = overlap_s*1e9

* own supply current over one whole period, without the bias input
meas tran iavg avg i(vdd) from=1.6u to=3.2u
let supply_ua = -iavg*1e6 - $&vh/160e3*1e6

echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "delay_ns = $&delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"
echo "dead_time_ab_ns = $&dead_time_ab_ns"
echo "dead_time_ba_ns = $&dead_time_ba_ns"
echo "hold_ns = $&hold_ns"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "overlap_ns = $&overlap_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
