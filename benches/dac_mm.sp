munco dac_mm: the tail DAC alone, schematic of munco_dac (not the drawn core), every code's current
* A sub-block bench (review R17): once munco_core is drawn, its inner tail node has no probe on
* the extracted core, so this deck includes analog/munco_dac.spice itself and measures the
* DAC's own mismatch on its schematic. It claims nothing about the drawn core.
*
* The tail is held by an ideal source at vtail = 0.13 V, the lowest level it takes under the
* oscillating VCO at ss_cold, 1.62 V (dac_headroom, ss_cold: about 0.13 V at code 8, 0.23 V at
* 16, 0.45 V at 31). Why the lowest, for every code: the units and their en and dk switches
* then have the least drain voltage they meet, and the current each unit gains from a higher
* tail (drain-induced barrier lowering: 1.01 of ibias at 0.12 V, 1.08 at 0.44 V, munco_dac's
* header) is left out. In the circuit the tail rises with the code, so the higher of two
* consecutive codes sits at the higher tail and gains more: a step measured with both at the
* lowest level is the smaller, and monotonicity here holds a fortiori there.
*
* One sample is one run: an .op at each code 0..31 (d4..d0 set by alter), the same draw.
* Figures:
*   i_ua_cNN       current into the tail at code NN (uA)
*   lsb_ua         code 1's current less code 0's (uA)
*   step_min_ua    least step I(c+1) - I(c) over c = 0..30 (uA); > 0 is a monotonic DAC
*   step_min_code  the lower code c of that least step
*   dnl_max_lsb    greatest |step/LSBavg - 1| over c = 0..30, LSBavg = (I(31) - I(0))/31
*   inl_max_lsb    greatest |I(c) - I(0) - c*LSBavg|/LSBavg over c = 0..31 (end-point line)
*   ratio_c31      I(31) over 31 x 6 uA

* ---- Include ----
.include $ROOT/analog/munco_dac.spice

* ---- Parameters ----
.param vtail=0.13
.csparam vddc={vdd}

* ---- Sources ----
vdd vdd 0 {vdd}
* the 6 uA bias from the vdd node into the DAC's reference, as on chip
ib vdd ibias 6u
ven en 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
* the tail held at vtail; the DAC sinks its current through this source
vtl tail 0 {vtail}

* ---- DUT ----
xdac tail ibias d4 d3 d2 d1 d0 en vdd 0 munco_dac

* ---- Measure ----
.control
save i(vtl)
setplot const
let iua = vector(32)*0
let c = 0
repeat 32
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v4 = vddc*b4
  let v3 = vddc*b3
  let v2 = vddc*b2
  let v1 = vddc*b1
  let v0 = vddc*b0
  alter vd4 dc = $&v4
  alter vd3 dc = $&v3
  alter vd2 dc = $&v2
  alter vd1 dc = $&v1
  alter vd0 dc = $&v0
  op
  let ival = -i(vtl)*1e6
  set ivs = "$&ival"
  destroy all
  setplot const
  let iua[c] = $ivs
  let tag = c
  if c < 10
    echo "i_ua_c0$&tag = $ivs"
  else
    echo "i_ua_c$&tag = $ivs"
  end
  let c = c + 1
end
setplot const
let lsb = iua[1] - iua[0]
let lsbavg = (iua[31] - iua[0])/31
let smin = 1e9
let scode = -1
let dnlmax = 0
let inlmax = 0
let c = 0
repeat 31
  let st = iua[c+1] - iua[c]
  if st < smin
    let smin = st
    let scode = c
  end
  let dnl = abs(st/lsbavg - 1)
  if dnl > dnlmax
    let dnlmax = dnl
  end
  let inl = abs(iua[c+1] - iua[0] - (c+1)*lsbavg)/lsbavg
  if inl > inlmax
    let inlmax = inl
  end
  let c = c + 1
end
let r31 = iua[31]/(31*6)
echo "lsb_ua = $&lsb"
echo "step_min_ua = $&smin"
echo "step_min_code = $&scode"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "ratio_c31 = $&r31"
.endc
.end
