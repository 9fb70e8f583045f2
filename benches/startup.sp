master_bias start-up from a 100 us supply ramp

.param tramp=100u tend=150u

* supply pin: ramp behind 0.1 ohm and 1 nH
vsup sup 0 pwl(0 0 {tramp} {vdd})
rpin sup sup1 0.1
lpin sup1 vdda 1n

xdut vdda 0 o1 o2 o3 o4 master_bias

* consumer diodes; o1 carries the measured copy
vm1 o1 d1 0
xl1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 o2 o2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl3 o3 o3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl4 o4 o4 0 0 sg13_lv_nmos w=2u l=1u ng=1

.csparam tramp={tramp}
.csparam tend={tend}

.control
save i(vm1) v(vdda) v(xdut.xcore.su)
tran 20n $&tend 0 50n
let imaster = i(vm1)
let ifinal = imaster[length(imaster)-1]

* I0 follows VDD, so it cannot be within 2% of its final value before the supply is. We count the settling
* time from the end of the ramp, when the supply reaches its final value: the time after which the copy stays
* within 2%, or 0 if it already does then. Nothing is printed if the current never reaches 1 uA after
* either ramp.
let band = abs(imaster/ifinal - 1)
let t_on = 0
meas tran t_on when imaster=1e-6 rise=1
meas tran t_last when band=0.02 cross=last
let slow_on = t_on
let settle_slow = (t_last - tramp)*1e6
if settle_slow < 0
  let settle_slow = 0
end
let on_us = t_on*1e6
let iend = ifinal*1e6

* keep the slow-ramp figures in variables, since the next transient starts a new plot
set slow_on = "$&slow_on"
set settle_slow = "$&settle_slow"
set on_us = "$&on_us"
set iend = "$&iend"

* the same from a 1 us ramp, where the start-up circuit sets the pace
alterparam tramp=1u
reset
tran 2n 30u 0 5n
let imaster = i(vm1)
let ifinal = imaster[length(imaster)-1]
let band = abs(imaster/ifinal - 1)
let t_on = 0
meas tran t_on when imaster=1e-6 rise=1
meas tran t_last when band=0.02 cross=last
let settle_fast = (t_last - 1e-6)*1e6
if settle_fast < 0
  let settle_fast = 0
end

* the row takes the slower of the two ramps
let slow_on = $slow_on
let settle_slow = $settle_slow
let on_us = $on_us
let iend = $iend
if slow_on > 0
  if t_on > 0
    let settle = settle_slow
    if settle_fast > settle
      let settle = settle_fast
    end
    echo "settle_us = $&settle"
    echo "settle_slow_ramp_us = $&settle_slow"
    echo "settle_fast_ramp_us = $&settle_fast"
    echo "on_us = $&on_us"
    echo "final_ua = $&iend"
  end
end
.endc
.end
