carrier_integrator: triangle carrier with a comparator load

.param tper=1.6u
.param shold=0

vdd vdda 0 {vdd}
ibias vdda ib {vdd/(2*160k)}

* square wave, high for the first quarter period so that the triangle
* starts from its center
vsqw sqws 0 pulse({vdd} 0 {tper/4-0.5n} 1n 1n {tper/2-1n} {tper})
rsqw sqws sqw 100

* first-integrator outputs at VDD/2, 10 kohm and 1 pF like OTA1 at the carrier frequency
bintp intps 0 v=vdd/2 - 0.5*v(sst)
bintm intms 0 v=vdd/2 + 0.5*v(sst)
rintp intps intp 10k
rintm intms intm 10k
cintp intp 0 1p
cintm intm 0 1p

xdut vdda 0 sqw intp intm carp carm ib carrier_integrator

* comparator load on its own supply, and the wire
vddc vddc 0 {vdd}
ibc vddc ibc {vdd/(2*160k)}
xcmp vddc 0 carp carm cmpa cmpb ibc comparator
ccmpa cmpa 0 40f
ccmpb cmpb 0 40f
xwcarp carp 0 cparasitic c=8f
xwcarm carm 0 cparasitic c=8f

* DC servo on the differential output, crossover near 0.02 Hz
esrv serr 0 carp carm 1e5
rsrv serr sst 1e8
csrv sst 0 1

* start of the transient: carrier at its center, servo at the mean of the two static points
.ic v(carp)={vdd/2} v(carm)={vdd/2} v(xdut.vgp)={vdd/2} v(xdut.vgm)={vdd/2} v(sst)={shold}

.control
set num_threads=1

* servo operating point with SQW held high, then low
op
let vh = v(vdda)/2
echo "op_carp = $&v(carp)"
echo "op_carm = $&v(carm)"
echo "op_vgp = $&v(xdut.vgp)"
echo "op_vgm = $&v(xdut.vgm)"
echo "op_tail = $&v(xdut.xota.tail)"
echo "op_fold = $&v(xdut.xota.foldp)"
echo "op_sink = $&v(xdut.xota.sinkp)"
let railed = 0
if v(carp) < 0.15 | v(carp) > 2*vh - 0.15 | v(carm) < 0.15 | v(carm) > 2*vh - 0.15
  let railed = 1
end
set railed_op = "$&railed"
set s_high = "$&v(sst)"
alter vsqw pulse=[ 0 0 0 1n 1n 1u 2u ]
op
let s_mean = 0.5*($s_high + v(sst))
let int_offset_mv = -1000*s_mean
echo "int_offset_mv = $&int_offset_mv"
set s_mean = "$&s_mean"

* carrier, eight periods, the last two measured
alterparam shold = $s_mean
reset
save v(carp) v(carm) i(vdd) v(vdda) v(sst)
tran 1n 12.8u 0 5n
let vdif = v(carp) - v(carm)
let vh = v(vdda)[0]/2
let railed = $railed_op
meas tran pmax max v(carp) from=9.6u to=12.8u
meas tran pmin min v(carp) from=9.6u to=12.8u
meas tran mmax max v(carm) from=9.6u to=12.8u
meas tran mmin min v(carm) from=9.6u to=12.8u
meas tran dmax max vdif from=9.6u to=12.8u
meas tran dmin min vdif from=9.6u to=12.8u
meas tran allmax max v(carp) from=0.1u to=12.8u
meas tran allmin min v(carp) from=0.1u to=12.8u
meas tran allmax2 max v(carm) from=0.1u to=12.8u
meas tran allmin2 min v(carm) from=0.1u to=12.8u
meas tran pavg avg v(carp) from=9.6u to=12.8u
meas tran mavg avg v(carm) from=9.6u to=12.8u
meas tran iavg avg i(vdd) from=9.6u to=12.8u
if allmin < 0.15 | allmin2 < 0.15 | allmax > 2*vh - 0.15 | allmax2 > 2*vh - 0.15
  let railed = 1
end

* slopes between the quarter points of the differential triangle
let dmid = 0.5*(dmax + dmin)
let dq = 0.25*(dmax - dmin)
let dlow = dmid - dq
let dhigh = dmid + dq
meas tran tu1 when vdif=$&dlow rise=1 td=9.6u
meas tran tu2 when vdif=$&dhigh rise=1 td=$&tu1
meas tran td1 when vdif=$&dhigh fall=1 td=$&tu2
meas tran td2 when vdif=$&dlow fall=1 td=$&td1
let slope_up = 2e-6*dq/(tu2 - tu1)
let slope_down = 2e-6*dq/(td2 - td1)

let carp_vpp = pmax - pmin
let carm_vpp = mmax - mmin
let carrier_diff_vpp = dmax - dmin
let carrier_center_mv = 1000*dmid
let cm_mv = 1000*(0.5*(pavg + mavg) - vh)
let slope_ratio = slope_up/slope_down
let vpp_imbalance_pct = 100*(carp_vpp - carm_vpp)/(0.5*(carp_vpp + carm_vpp))
let supply_ua = -iavg*1e6 - vh/160e3*1e6

if railed > 0
  echo "carrier_integrator output railed: no figures"
else
  echo "carp_vpp = $&carp_vpp"
  echo "carm_vpp = $&carm_vpp"
  echo "carrier_diff_vpp = $&carrier_diff_vpp"
  echo "carrier_center_mv = $&carrier_center_mv"
  echo "cm_mv = $&cm_mv"
  echo "slope_up_v_per_us = $&slope_up"
  echo "slope_down_v_per_us = $&slope_down"
  echo "slope_ratio = $&slope_ratio"
  echo "vpp_imbalance_pct = $&vpp_imbalance_pct"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
