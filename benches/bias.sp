master_bias output currents into consumer diodes, and their tracking of VDD/(2 R0)

vdda vdda 0 {vdd}
xdut vdda 0 o1 o2 o3 o4 master_bias

* consumer diodes, each behind an ammeter
vm1 o1 d1 0
vm2 o2 d2 0
vm3 o3 d3 0
vm4 o4 d4 0
xl1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1

* R0 replica, same four 40k units, to read R0 at this corner
vr0 r0 0 1
xr0a r0 ra 0 rppd w=1u l=155.4u b=0
xr0b ra rb 0 rppd w=1u l=155.4u b=0
xr0c rb rc 0 rppd w=1u l=155.4u b=0
xr0d rc 0 0 rppd w=1u l=155.4u b=0

.control
op
let r0 = 1/abs(i(vr0))
let ideal = v(vdda)/(2*r0)
let i1 = i(vm1)*1e6
let i2 = i(vm2)*1e6
let i3 = i(vm3)*1e6
let i4 = i(vm4)*1e6
let iall = i1 + i2 + i3 + i4
let err1 = (i(vm1)/ideal - 1)*100
let err2 = (i(vm2)/ideal - 1)*100
let err3 = (i(vm3)/ideal - 1)*100
let err4 = (i(vm4)/ideal - 1)*100
let own = -i(vdda)*1e6 - iall
let vdiode = v(d1)
let r0k = r0/1e3
echo "r0_kohm = $&r0k"
echo "ibint_ua = $&i1"
echo "ibfb_ua = $&i2"
echo "ibcar_ua = $&i3"
echo "ibcmp_ua = $&i4"
echo "track_ibint_pct = $&err1"
echo "track_ibfb_pct = $&err2"
echo "track_ibcar_pct = $&err3"
echo "track_ibcmp_pct = $&err4"
echo "own_current_ua = $&own"
echo "diode_v = $&vdiode"

* supply sweep over the rail's range
dc vdda 1.1 1.32 0.01
let trk = (i(vm2)*2*op1.r0/v(vdda) - 1)*100
let trk_lo = vecmin(trk)
let trk_hi = vecmax(trk)
echo "track_sweep_min_pct = $&trk_lo"
echo "track_sweep_max_pct = $&trk_hi"
.endc
.end
