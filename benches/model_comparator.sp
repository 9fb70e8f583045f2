model_comparator: delay, dead time and offset at the bridge-chain load

vdd vdda 0 {vdd}
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fib 0 ib vmsense 1

* differential input about VDD/2 through 1 kohm
* Two periods of the 0.4 V pp, 625 kHz triangle for the delays and dead times, then a
* ramp of 10 mV/us up and down for the offset. The mean of the two trip points holds no
* delay, since the ramps are equal and opposite.
vdiff diff 0 pwl(0 -0.2 0.8u 0.2 1.6u -0.2 2.4u 0.2 3.2u -0.2
+ 3.3u -0.02 4.3u -0.01 6.3u 0.01 8.3u -0.01)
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

.control
save v(carp) v(carm) v(a) v(b) v(vdda)
tran 0.1n 8.3u 0 0.2n
let vh = v(vdda)[0]/2
let vdiff = v(carp) - v(carm)

* second triangle period; rising input: B falls, then A rises
meas tran tup when vdiff=0 rise=1 td=1.9u
meas tran tdn when vdiff=0 fall=1 td=1.9u
meas tran tbf when v(b)=$&vh fall=1 td=1.9u
meas tran tar when v(a)=$&vh rise=1 td=1.9u
meas tran taf when v(a)=$&vh fall=1 td=2.6u
meas tran tbr when v(b)=$&vh rise=1 td=2.6u
let cmp_delay_up_s = tbf - tup
let cmp_delay_down_s = taf - tdn
let dead_time_ba_s = tar - tbf
let dead_time_ab_s = tbr - taf

* trip points on the slow ramps
meas tran tslow_up when v(b)=$&vh fall=1 td=4.3u
meas tran tslow_down when v(a)=$&vh fall=1 td=6.3u
meas tran trip_up find vdiff at=tslow_up
meas tran trip_down find vdiff at=tslow_down
let cmp_offset_v = (trip_up + trip_down)/2
let cmp_hysteresis_v = trip_up - trip_down

echo "cmp_delay_up_s = $&cmp_delay_up_s"
echo "cmp_delay_down_s = $&cmp_delay_down_s"
echo "dead_time_ab_s = $&dead_time_ab_s"
echo "dead_time_ba_s = $&dead_time_ba_s"
echo "cmp_offset_v = $&cmp_offset_v"
echo "cmp_hysteresis_v = $&cmp_hysteresis_v"
.endc
.end
