model_ota2: OTA2 open-loop gain and unity-gain frequency at its integrator load

vdd vdda 0 {vdd}
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fib 0 ib vmsense 1

* open loop in AC, DC held through the inductors at VDD/2
xota vdda 0 inp inm outp outm outp outm ib ota2
binp inpd 0 v=v(vcm)-0.5*(v(outp)-v(outm))
binm inmd 0 v=v(vcm)+0.5*(v(outp)-v(outm))
linp inpd inp 1g
linm inmd inm 1g
vcm vcm 0 {vdd/2}
vacp acp 0 dc 0 ac 0.5
vacm acm 0 dc 0 ac -0.5
cinp acp inp 1
cinm acm inm 1

* C2 from each output with its bottom-plate wire, the comparator input
xc2p outp 0 cap_cmim w=81.6u l=81.6u
xc2m outm 0 cap_cmim w=81.6u l=81.6u
xwc2p outp 0 cparasitic c=1.5p
xwc2m outm 0 cparasitic c=1.5p
vddc vddc 0 {vdd}
fibc 0 ibc vmsense 1
xcmp vddc 0 outp outm cmpa cmpb ibc comparator
xwcarp outp 0 cparasitic c=8f
xwcarm outm 0 cparasitic c=8f

.csparam vddc={vdd}

.control
op
let op_outp = v(outp)
let op_outm = v(outm)
echo "op_outp = $&op_outp"
echo "op_outm = $&op_outm"
ac dec 20 1 1g
let adiff = v(outp)-v(outm)
let amag = abs(adiff)
meas ac gain find amag at=10
meas ac ugf when amag=1 fall=1
if (op_outp > vddc-0.15) or (op_outp < 0.15) or (op_outm > vddc-0.15) or (op_outm < 0.15)
  echo "error: an OTA2 output is railed, no figures"
else
  echo "ota2_gain = $&gain"
  echo "ota2_gbw_hz = $&ugf"
end
.endc
.end
