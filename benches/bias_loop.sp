master_bias loop gain, opened between the R0 tap and the amplifier input

.include cells/master_bias.spice

vdda vdda 0 {vdd}
xdut vdda 0 o1 o2 o3 o4 tap sense master_bias_core

* consumer diodes
xl1 o1 o1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 o2 o2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl3 o3 o3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl4 o4 o4 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Middlebrook's double injection: a series voltage and a shunt current, one at a time
vinj tap sense dc 0 ac 1
iinj 0 sense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(xdut.vn) v(xdut.pg) v(xdut.cs) v(tap) v(xdut.v1)
print v(xdut.vn) v(xdut.pg) v(tap)

ac dec 40 1 1g
let tv = -v(tap)/v(sense)

alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let ti = -i(vinj)/(i(vinj) + 1)

let T = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.dat T

let tmag = mag(T)
let tphase = 180/pi*cph(T)
let t0db = db(tmag[0])
meas ac fu when tmag=1 fall=1
meas ac phase_fu find tphase at=fu
let pm = 180 + phase_fu
let fu_khz = fu/1e3
echo "dc_gain_db = $&t0db"
echo "ugf_khz = $&fu_khz"
echo "pm_meas_deg = $&pm"
.endc
.end
