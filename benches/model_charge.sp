model_charge: first-integrator error charges at one bridge level
* dabtrim.blocks puts the .param line of the level (highbits, mirror) ahead of this deck.

.param tbit=48.828125n periodbits=33 tcar={periodbits*tbit}
* Bridge edges fall in the middle of a stream bit, and the carrier period is an odd number of
* bits, so consecutive edges of one kind meet DIN in opposite states.
.param duty={highbits/periodbits}
.param level={(2*duty-1)*vdd}
.param sign={mirror > 0.5 ? -1 : 1}
.param firstedge={(floor((mirror > 0.5 ? periodbits-highbits : highbits)/2)+0.5)*tbit}

* supplies
vdd vdda 0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 10

* master current stand-in: VDD/2 over a 160 kohm rppd, copied into IBINT and IBFB
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fibint 0 ibint vmsense 1
fibfb 0 ibfb vmsense 1

* idle stream 0101..., 1 ns edges through 100 ohm; DIN starts high, or low when mirrored
vdin dins 0 pulse({sign > 0 ? vdd : 0} {sign > 0 ? 0 : vdd} {tbit-0.5n} 1n 1n {tbit-1n} {2*tbit})
rdin dins din 100

* bridge stand-in
* Squares through 2 ohm with 1 ns edges, OUTP high for highbits of every period. OUTP starts
* in the state of DIN, in the middle of its phase. The pwl term holds the operating point at
* the bridge difference that balances DIN's first state and the level's injection below.
vop1 op1 0 pulse({sign > 0 ? vdd : 0} {sign > 0 ? 0 : vdd} {firstedge-0.5n} 1n 1n
+ {(sign > 0 ? periodbits-highbits : highbits)*tbit-1n} {tcar})
vop2 op2 op1 pwl(0 {(sign*vref+level)/2 + (sign > 0 ? -vdd/2 : vdd/2)} 1n 0)
bop3 op3 op2 v=v(servo)/2
rop op3 outp 2
vom1 om1 0 pulse({sign > 0 ? 0 : vdd} {sign > 0 ? vdd : 0} {firstedge-0.5n} 1n 1n
+ {(sign > 0 ? periodbits-highbits : highbits)*tbit-1n} {tcar})
vom2 om2 om1 pwl(0 {-(sign*vref+level)/2 - (sign > 0 ? -vdd/2 : vdd/2)} 1n 0)
bom3 om3 om2 v=-v(servo)/2
rom om3 outm 2

* level injection
* An idle stream does not balance a bridge level, so the level's mean current is taken out at
* the virtual grounds, scaled by a copy of the Rfb bars at 1 V. The servo cannot do it, since
* it stands still over the run.
vrcopy rc0 0 1
xrc1 rc0 rc1 0 rppd w=1u l=97.31u b=0
xrc2 rc1 rc2 0 rppd w=1u l=97.31u b=0
xrc3 rc2 rc3 0 rppd w=1u l=97.31u b=0
xrc4 rc3 rc4 0 rppd w=1u l=97.31u b=0
xrc5 rc4 rc5 0 rppd w=1u l=97.31u b=0
xrc6 rc5 rc6 0 rppd w=1u l=97.31u b=0
xrc7 rc6 rc7 0 rppd w=1u l=97.31u b=0
xrc8 rc7 0 0 rppd w=1u l=97.31u b=0
binjp 0 vgp i={-level/2}*i(vrcopy)
binjm 0 vgm i={level/2}*i(vrcopy)

* device under test
xdut vdda 0 vref din outp outm vgp vgm intp intm ibint ibfb integrator

* loads: wire, R2 || Cz into OTA2 virtual grounds held at VDD/2
vg2 vg2 0 {vdd/2}
xwvgp vgp 0 cparasitic c=15f
xwvgm vgm 0 cparasitic c=15f
xwintp intp 0 cparasitic c=10f
xwintm intm 0 cparasitic c=10f
xwop outp 0 cparasitic c=30f
xwom outm 0 cparasitic c=30f
xr2p intp vg2 0 rppd w=0.5u l=117.5u b=19
xr2m intm vg2 0 rppd w=0.5u l=117.5u b=19
xczp intp vg2 cap_cmim w=57.7u l=57.7u
xczm intm vg2 cap_cmim w=57.7u l=57.7u
xwczp intp 0 cparasitic c=750f
xwczm intm 0 cparasitic c=750f

* DC servo as in the integrator bench, crossover 0.3 Hz, zero 0.05 Hz
bsi 0 sint i=2.36e-6*(v(intp)-v(intm))
csi sint 0 1
rsi sint 0 1e9
bservo servo 0 v=v(sint)+7.5e-6*(v(intp)-v(intm))

.csparam vddc={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(din) v(outp) v(outm) v(vgp) v(vgm) v(intp) v(intm) v(servo)
tran 1n 5.8u
let op_servo = v(servo)[0]
meas tran intp_max max v(intp) from=1u to=5.8u
meas tran intp_min min v(intp) from=1u to=5.8u
meas tran intm_max max v(intm) from=1u to=5.8u
meas tran intm_min min v(intm) from=1u to=5.8u
meas tran vgp_max max v(vgp) from=1u to=5.8u
meas tran vgp_min min v(vgp) from=1u to=5.8u
let top = max(intp_max, intm_max)
let bottom = min(intp_min, intm_min)
let vgdiff = v(vgp) - v(vgm)
let bridge = v(outp) - v(outm)
let din = v(din)
let outp = v(outp)
wrdata edges.dat din outp bridge vgdiff
echo "op_servo = $&op_servo"
if (top > vddc-0.1) or (bottom < 0.1) or (vgp_max > vddc-0.1) or (vgp_min < 0.1) or (abs(op_servo) > 0.1)
  echo "error: OTA1 or the servo is off its operating point, no figures"
else
  let int_top = top
  let int_bottom = bottom
  echo "int_top = $&int_top"
  echo "int_bottom = $&int_bottom"
end
.endc
.end
