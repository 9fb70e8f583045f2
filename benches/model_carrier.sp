model_carrier: carrier amplitude at the comparator input

.param tper=1.6u

vdd vdda 0 {vdd}
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fib 0 ib vmsense 1
fibc 0 ibc vmsense 1

* square wave through 100 ohm, high for the first quarter period so the triangle starts at its centre
vsqw sqws 0 pulse({vdd} 0 {tper/4-0.5n} 1n 1n {tper/2-1n} {tper})
rsqw sqws sqw 100

* first-integrator outputs at VDD/2 through 10 kohm and 1 pF, moved by the servo
bintp intps 0 v=vdd/2 - 0.5*v(sst)
bintm intms 0 v=vdd/2 + 0.5*v(sst)
rintp intps intp 10k
rintm intms intm 10k
cintp intp 0 1p
cintm intm 0 1p

xdut vdda 0 sqw intp intm carp carm ib carrier_integrator

* comparator load and wire
xcmp vdda 0 carp carm cmpa cmpb ibc comparator
xwcarp carp 0 cparasitic c=8f
xwcarm carm 0 cparasitic c=8f

* DC servo on the differential output, crossover near 0.02 Hz
esrv serr 0 carp carm 1e5
rsrv serr sst 1e8
csrv sst 0 1

.ic v(carp)={vdd/2} v(carm)={vdd/2} v(xdut.vgp)={vdd/2} v(xdut.vgm)={vdd/2}
.csparam vddc={vdd}

.control
save v(carp) v(carm)
tran 1n 6.4u 0 2n
let vdif = v(carp) - v(carm)
meas tran dmax max vdif from=4.8u to=6.4u
meas tran dmin min vdif from=4.8u to=6.4u
meas tran pmax max v(carp) from=0.1u to=6.4u
meas tran pmin min v(carp) from=0.1u to=6.4u
meas tran mmax max v(carm) from=0.1u to=6.4u
meas tran mmin min v(carm) from=0.1u to=6.4u
let carrier_vpp_v = dmax - dmin
let carrier_center_v = (dmax + dmin)/2
let top = max(pmax, mmax)
let bottom = min(pmin, mmin)
if (top > vddc-0.15) or (bottom < 0.15)
  echo "error: an OTA2 output is railed, no figures"
else
  echo "carrier_vpp_v = $&carrier_vpp_v"
  echo "carrier_center_v = $&carrier_center_v"
end
.endc
.end
