trim_dac: output-equivalent offset over the 64 codes

.param vvg=0.525

vdda vdda 0 {vdd}
vref vref 0 {vref}

* code pins through 100 ohm
vt5 t5s 0 0
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt5 t5s t5 100
rt4 t4s t4 100
rt3 t3s t3 100
rt2 t2s t2 100
rt1 t1s t1 100
rt0 t0s t0 100

* virtual grounds held by the bench
vgp vgp 0 {vvg}
vgm vgm 0 {vvg}

xdut vdda 0 vref t5 t4 t3 t2 t1 t0 vgp vgm trim_dac

* Rfb replica (200k at tt), so the offset tracks rppd as it does in the loop
vrfb rfb 0 1
xrfb1 rfb f1 0 rppd w=1u l=155.4u b=0
xrfb2 f1 f2 0 rppd w=1u l=155.4u b=0
xrfb3 f2 f3 0 rppd w=1u l=155.4u b=0
xrfb4 f3 f4 0 rppd w=1u l=155.4u b=0
xrfb5 f4 0 0 rppd w=1u l=155.4u b=0

.csparam supply={vdd}

.control
setplot const
let offset = vector(64)
let iref = vector(64)
let code = 0
while code < 64
  let rest = code
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let v5 = b5*supply
  let v4 = b4*supply
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter vt5 dc = v5
  alter vt4 dc = v4
  alter vt3 dc = v3
  alter vt2 dc = v2
  alter vt1 dc = v1
  alter vt0 dc = v0
  op
  * a holding source's branch current is the current the DAC pushes into it
  let value = (i(vgp) - i(vgm))/abs(i(vrfb))*1e3
  let drawn = -i(vref)*1e6
  set value = $&value
  set drawn = $&drawn
  setplot const
  destroy op1
  let offset[code] = $value
  let iref[code] = $drawn
  let code = code + 1
end

let lsb = (offset[63] - offset[0])/63
let steps = offset[1,63] - offset[0,62]
let dnl = steps/lsb - 1
let dnl_worst = vecmax(abs(dnl))
let iref_max = vecmax(iref)
let code0 = offset[0]
let code31 = offset[31]
let code32 = offset[32]
let code33 = offset[33]
let code63 = offset[63]
echo "offset_code0_mv = $&code0"
echo "offset_code31_mv = $&code31"
echo "offset_code32_mv = $&code32"
echo "offset_code33_mv = $&code33"
echo "offset_code63_mv = $&code63"
echo "lsb_mv = $&lsb"
echo "dnl_worst_lsb = $&dnl_worst"
echo "iref_max_ua = $&iref_max"
.endc
.end
