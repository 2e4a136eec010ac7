munco tune: carrier against trim code and Vtune, locked row tune_reach
* munco_core with the bench coil, the two 100 fF loads and the envelope detector on the tank,
* off as after done (rst and en low: its followers, tap and hold capacitors load the tank as in
* the product, review R24). The DAC at code 20 (120 uA, well above the oscillation threshold at
* every corner, review R9). Carrier falls as the trim code rises and rises with Vtune.
*
* One transient a trim code, from the operating point: no .ic on the tank and no uic, so the
* tank, the varactor gates and vvar start where the circuit holds them; a 0.4 ns differential
* current kick across the tank (ikick, tankn -> tankp) starts the oscillation (review R25).
* Vtune stays at 0.3 V for tsa (start-up, and the varactor gates relaxing after the common-mode
* step that the growing swing makes), is read, ramps to 1.5 V in tedge (100 ns), settles for tsb
* and is read again. Each reading is made twice, in two windows of 20 rising zero crossings of
* v(tankp) - v(tankn) that start tgap apart; the later window gives the figure, and their
* difference says whether the carrier still moves.
* Vtune comes from a B-source ramp, which sets no breakpoint: a PWL corner that fell on a
* multiple of the time step stopped ngspice (timestep too small, 60 ps step, 600 ns corner).
*
* Time step: fixed at hstep. Trapezoidal integration of an LC tank at a step h turns the phase
* by 2 atan(w h/2) a step instead of w h, so it reads the carrier f_true as
* f_read = atan(pi f_true h)/(pi h), (w h)^2/12 low (109 kHz at 20 ps, 436 kHz at 40 ps, at
* 444 MHz). Each window's reading is mapped back, f = tan(pi f_read h)/(pi h), with h the
* window's mean step (its length over its number of time points).
*
* Figures:
*   f_lo_tK, f_hi_tK  trim code K's carrier (MHz) at Vtune 0.3 and 1.5 V, later window (R2)
*   reach_mhz         max over codes of min(f_hi - 433.92, 433.92 - f_lo)   (locked figure)
*   overlap_min_mhz   least overlap of neighbouring codes' ranges, f_hi(K+1) - f_lo(K) (R2)
*   settle_khz        greatest difference of the two windows over all 16 readings (kHz);
*                     own rows tune_settle*: under 100 kHz (R25)

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param lcoil=47n code=20 trim=0
.param vtlo=0.3 vthi=1.5
* time step, settle times, the windows' spacing and length, the Vtune edge
.param hstep=40p tsa=300n tsb=600n tgap=200n twin=60n tedge=100n
.param tup={tsa+tgap+twin}
.param tb1={tup+tedge+tsb}
.param tstop={tb1+tgap+twin}
.csparam hstep={hstep}
.csparam ta1={tsa}
.csparam ta2={tsa+tgap}
.csparam tb1={tb1}
.csparam tb2={tb1+tgap}
.csparam tstop={tstop}

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
bvt vtune 0 v = {vtlo} + ({vthi} - {vtlo})*min(max((time - {tup})/{tedge}, 0), 1)
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
* the start: 400 uA for 0.45 ns, 0.18 pC, about 0.1 V across the tank
ikick tankn tankp PULSE(0 400u 1n 50p 50p 400p 1)

* ---- DUT: munco_core, the bench coil, the 100 fF loads and the detector (off) ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet

* ---- Measure ----
.control
save v(tankp) v(tankn)
let ftgt = 433.92
let flo = vector(8)
let fhi = vector(8)
let fw = vector(4)
let tw = vector(4)
let tw[0] = ta1
let tw[1] = ta2
let tw[2] = tb1
let tw[3] = tb2
let settle = 0
let k = 0
while k < 8
  alterparam trim = $&k
  reset
  tran $&hstep $&tstop 0 $&hstep
  let vd = v(tankp) - v(tankn)
  let tv = time
  let w = 0
  while w < 4
    let t0w = tw[w]
    let za = -1
    let zb = -1
    meas tran za when vd=0 rise=1 from=$&t0w
    meas tran zb when vd=0 rise=21 from=$&t0w
    if za <= 0 or zb <= za
      echo "tune: window $&w of trim $&k not read"
      quit 1
    end
    let inwin = (tv ge za) and (tv le zb)
    let np = mean(inwin)*length(inwin)
    let h = (zb - za)/np
    let fr = 20/(zb - za)
    let fw[w] = tan(pi*fr*h)/(pi*h)/1e6
    let w = w + 1
  end
  let flo[k] = fw[1]
  let fhi[k] = fw[3]
  let d = 1000*abs(fw[1] - fw[0])
  if d > settle
    let settle = d
  end
  let d = 1000*abs(fw[3] - fw[2])
  if d > settle
    let settle = d
  end
  let a = flo[k]
  let b = fhi[k]
  echo "f_lo_t$&k = $&a"
  echo "f_hi_t$&k = $&b"
  destroy all
  setplot const
  let k = k + 1
end
let best = -1e3
let ovl = 1e3
let k = 0
while k < 8
  let m = fhi[k] - ftgt
  if (ftgt - flo[k]) < m
    let m = ftgt - flo[k]
  end
  if m > best
    let best = m
  end
  if k < 7
    let o = fhi[k+1] - flo[k]
    if o < ovl
      let ovl = o
    end
  end
  let k = k + 1
end
echo "reach_mhz = $&best"
echo "overlap_min_mhz = $&ovl"
echo "settle_khz = $&settle"
.endc
.end
