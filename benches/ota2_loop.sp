ota2: differential loop gain in the carrier integrator

.include cells/ota2.spice

.param vac=1 iac=0

vdd vdda 0 {vdd}
ibias vdda ib {vdd/(2*160k)}

* ota2 with the loop broken at its outputs (oap, oam); the loads and the
* CMFB sense inputs sit on the far side (carp, carm)
xota vdda 0 vgp vgm oap oam carp carm ib ota2
vzp carp oap dc 0 ac {vac}
vzm carm oam dc 0 ac {vac} 180
izp 0 carp dc 0 ac {iac}
izm 0 carm dc 0 ac {iac} 180

* C2 with its bottom plate on the output
xc2p vgp carm cap_cmim w=81.6u l=81.6u
xc2m vgm carp cap_cmim w=81.6u l=81.6u
xwc2p carm 0 cparasitic c=1.5p
xwc2m carp 0 cparasitic c=1.5p

* R2 parallel Cz from OTA1-like sources, 10 kohm and 1 pF
xr2p intp vgp 0 rppd w=0.5u l=117.5u b=19
xr2m intm vgm 0 rppd w=0.5u l=117.5u b=19
xczp vgp intp cap_cmim w=57.7u l=57.7u
xczm vgm intm cap_cmim w=57.7u l=57.7u
xwczp intp 0 cparasitic c=750f
xwczm intm 0 cparasitic c=750f
bintp intps 0 v=vdd/2 - 0.5*v(sst)
bintm intms 0 v=vdd/2 + 0.5*v(sst)
rintp intps intp 10k
rintm intms intm 10k
cintp intp 0 1p
cintm intm 0 1p

* Rtri from the square-wave buffer, here at its mean level
vsq sq 0 {vdd/2}
rsqp sq sqp 1k
rsqm sq sqm 1k
xrtp sqp vgp 0 rppd w=0.5u l=117.6u b=3
xrtm sqm vgm 0 rppd w=0.5u l=117.6u b=3
xwvgp vgp 0 cparasitic c=10f
xwvgm vgm 0 cparasitic c=10f

* comparator inputs and wire
vddc vddc 0 {vdd}
ibc vddc ibc {vdd/(2*160k)}
xcmp vddc 0 carp carm cmpa cmpb ibc comparator
xwcarp carp 0 cparasitic c=8f
xwcarm carm 0 cparasitic c=8f

* DC servo on the differential output, crossover near 0.02 Hz
esrv serr 0 carp carm 1e5
rsrv serr sst 1e8
csrv sst 0 1

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
op
echo "op_oap = $&v(oap)"
echo "op_oam = $&v(oam)"
echo "op_vgp = $&v(vgp)"
let op_servo_mv = 1000*v(sst)
echo "op_servo_mv = $&op_servo_mv"
wrdata op.dat v(oap) v(oam) v(vgp) v(vgm)
let vh = v(vdda)/2
let railed = 0
if v(oap) < 0.15 | v(oap) > 2*vh - 0.15 | v(oam) < 0.15 | v(oam) > 2*vh - 0.15
  let railed = 1
end
set railed = "$&railed"

* voltage injection, then current injection
ac dec 20 1m 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1m 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2), double injection
let tv = -(ac1.v(oap) - ac1.v(oam))/(ac1.v(carp) - ac1.v(carm))
let iamp = -(ac2.i(vzp) - ac2.i(vzm))
let ti = -iamp/(iamp + 2)
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.dat t

* phase margin, least over every unity crossing above 1 Hz; the bench
* servo crosses below that
let tmag = mag(t)
let tph = 180/pi*ph(t)
let npts = length(tmag)
let pm = 999
let fc = 0
let k = 1
while k < npts
  let k0 = k - 1
  if (tmag[k0] - 1)*(tmag[k] - 1) <= 0
    let w = (1 - tmag[k0])/(tmag[k] - tmag[k0])
    let phx = tph[k0] + w*(tph[k] - tph[k0])
    let pmx = 180 - abs(phx)
    let fx = real(frequency[k0] + w*(frequency[k] - frequency[k0]))
    echo "unity crossing at $&fx Hz, margin $&pmx deg"
    if fx > 1
      let fc = fx
      if pmx < pm
        let pm = pmx
      end
    end
  end
  let k = k + 1
end
let fc_mhz = real(fc)/1e6
let pm_deg = real(pm)
if fc = 0
  echo "no unity crossing above 1 Hz"
  let pm_deg = 0
end
if $railed > 0
  echo "ota2 output railed: no figures"
else
  echo "pm_meas_deg = $&pm_deg"
  echo "crossover_mhz = $&fc_mhz"
end
.endc
.end
