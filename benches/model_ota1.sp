model_ota1: OTA1 open-loop gain and unity-gain frequency at its integrator load
.include ../cells/ota1.spice

vdd vdda 0 {vdd}
vmaster mhalf 0 {vdd/2}
vmsense mhalf msense 0
xr0 msense 0 0 rppd w=1u l=76.7u b=7
fibol 0 ibol vmsense 1

* open loop in AC, DC held through the inductors at the virtual-ground level
xol vdda 0 olp olm olop olom olcp olcm olmp olmm ibol ota1
bolp olpd 0 v=v(vgcm)-0.5*(v(olop)-v(olom))
bolm olmd 0 v=v(vgcm)+0.5*(v(olop)-v(olom))
lolp olpd olp 1g
lolm olmd olm 1g
vgcm vgcm 0 {(vref/2+vdd/2)/2}
vacp acp 0 dc 0 ac 0.5
vacm acm 0 dc 0 ac -0.5
colp acp olp 1
colm acm olm 1

* C1 from each output, R2 || Cz into OTA2's virtual grounds
vg2 vg2 0 {vdd/2}
xolr2p olop vg2 0 rppd w=0.5u l=117.5u b=19
xolr2m olom vg2 0 rppd w=0.5u l=117.5u b=19
xolczp olop vg2 cap_cmim w=57.7u l=57.7u
xolczm olom vg2 cap_cmim w=57.7u l=57.7u
xolc1p olop 0 cap_cmim w=115.35u l=115.35u
xolc1m olom 0 cap_cmim w=115.35u l=115.35u
xwop olop 0 cparasitic c=760f
xwom olom 0 cparasitic c=760f

.csparam vddc={vdd}

.control
op
let op_outp = v(olop)
let op_outm = v(olom)
echo "op_outp = $&op_outp"
echo "op_outm = $&op_outm"
ac dec 20 1 1g
let adiff = v(olop)-v(olom)
let amag = abs(adiff)
meas ac gain find amag at=10
meas ac ugf when amag=1 fall=1
if (op_outp > vddc-0.1) or (op_outp < 0.1) or (op_outm > vddc-0.1) or (op_outm < 0.1)
  echo "error: an OTA1 output is railed, no figures"
else
  echo "ota1_gain = $&gain"
  echo "ota1_gbw_hz = $&ugf"
end
.endc
.end
