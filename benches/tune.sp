munco tune: carrier against trim code and Vtune, locked row tune_reach
* munco_core with the bench coil, the two 100 fF loads and the envelope detector on the tank,
* off as after done (rst and en low: its followers, tap and hold capacitors load the tank as in
* the product, review R24). The DAC at code 20 (120 uA, well above the oscillation threshold at
* every corner, review R9). Carrier falls as the trim code rises and as Vtune rises (the
* varactors' gates on vtune, review R39, R41).
*
* One transient from the operating point: no .ic on the tank and no uic, so the tank, the
* varactor gates and vvar start where the circuit holds them, and a 0.45 ns differential current
* kick across the tank (ikick, tankn -> tankp) starts the oscillation (review R25). Then:
*   Vtune 1.5 V, trim codes 0, 1, ..., 7, one slot each;
*   at T8 the trim code returns to 0 and Vtune ramps to 0.3 V in tedge (100 ns);
*   Vtune 0.3 V, trim codes 0, 1, ..., 7, one slot each.
* After the start and after the ramp at T8 the varactors' channels relax to vch through their
* 30 kOhm and the replica follower's 1/gm (time constant about 0.5 us: the carrier every 0.25 us
* after a Vtune step in a one-off deck, schematic core, tt); with the gate-biased varactors and
* vvar's loop of issue 11 these slots were 4.5 and 3.5 us. Slot lengths: tsa after the start,
* tsb after T8 (3.0 and 2.5 us; 2.0 and 1.2 us left 81 kHz between the windows of the slot after
* T8, schematic core, tt); tson after a step that
* only turns t0 on (codes 1, 3, 5, 7); tsoff after a step that turns t0 off (codes 2, 6), whose
* MIM plates then float up to vdd through their pull-ups (munco_trim) and move the carrier for
* about 1 us; tsoff2 after the step to code 4, which turns t0 and t1 off and t2 on (about 2 us;
* the carrier every 100 ns on the extracted core at ss_cold and ss_hot, this branch).
* The trim pins and Vtune come from B-sources (1 ns edges), which set no breakpoints: a PWL
* corner on a multiple of the time step stopped ngspice (timestep too small, 60 ps step, corner
* at 600 ns).
* Each reading is made twice, in two windows of 20 periods of v(tankp) - v(tankn) from its
* second rising zero crossing after a start time: the later starts twin before its slot ends,
* the earlier tgap before that. The later window gives the figure; their difference says whether
* the carrier still moves. A window's length is one trig/targ measure: a measure's result keeps
* 7 digits, so two crossing times read separately after 10 us each carry up to 10 ps of rounding
* (90 kHz over 20 periods). The second crossing, not the first: a crossing inside the time step
* that holds the start time was read 5.7 ps early (65 kHz, ff_cold, trim 3 at 1.5 V).
*
* Time step: fixed at hstep. Trapezoidal integration of an LC tank at a step h turns the phase
* by 2 atan(w h/2) a step instead of w h, so it reads a carrier f as atan(pi f h)/(pi h), about
* (w h)^2/12 low (2.5 MHz at 80 ps and 493 MHz). Each window's reading is mapped back,
* f = tan(pi f_read h)/(pi h), h = hstep; a window that holds more time points than its length
* over hstep, plus two, stops the run.
*
* Figures:
*   f_lo_tK, f_hi_tK  trim code K's lower and higher carrier (MHz) of its readings at Vtune 0.3
*                     and 1.5 V, later window (R2, R41: the lower one is now Vtune 1.5 V's)
*   reach_mhz         max over codes of min(f_hi - 433.92, 433.92 - f_lo)   (locked figure)
*   overlap_min_mhz   least overlap of neighbouring codes' ranges, f_hi(K+1) - f_lo(K) (R2)
*   settle_khz        greatest difference of the two windows over all 16 readings (kHz);
*                     own rows tune_settle*: under 100 kHz (R25)
*   settle_slot       the slot of that reading: K for trim K at 1.5 V, 8 + K at 0.3 V

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param lcoil=47n code=20
.param vtlo=0.3 vthi=1.5
* time step; slot lengths; the windows' spacing and length; the edges of Vtune and the trim pins
.param hstep=80p
.param tsa=3.0u tsb=2.5u tson=0.6u tsoff=1.3u tsoff2=2.2u
.param tgap=250n twin=70n tedge=100n tr=1n
* slot boundaries: T1..T7 the steps at 1.5 V, T8 the return to code 0 and the ramp to 0.3 V,
* T9..T15 the steps at 0.3 V, tstop the end of the last slot
.param T1={tsa} T2={T1+tson} T3={T2+tsoff} T4={T3+tson} T5={T4+tsoff2} T6={T5+tson}
.param T7={T6+tsoff} T8={T7+tson} T9={T8+tsb} T10={T9+tson} T11={T10+tsoff} T12={T11+tson}
.param T13={T12+tsoff2} T14={T13+tson} T15={T14+tsoff} tstop={T15+tson}
.csparam hstep={hstep}
.csparam tstop={tstop}
.csparam twin={twin}
.csparam tgap={tgap}
* the end of each slot: trim K at 1.5 V ends at te(K), at 0.3 V at te(8+K)
.csparam te0={T1}
.csparam te1={T2}
.csparam te2={T3}
.csparam te3={T4}
.csparam te4={T5}
.csparam te5={T6}
.csparam te6={T7}
.csparam te7={T8}
.csparam te8={T9}
.csparam te9={T10}
.csparam te10={T11}
.csparam te11={T12}
.csparam te12={T13}
.csparam te13={T14}
.csparam te14={T15}
.csparam te15={tstop}
* a 0 -> 1 edge of length tr at time ta
.func rmp(ta) {min(max((time - ta)/tr, 0), 1)}

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
bvt vts 0 v = {vthi} - ({vthi} - {vtlo})*min(max((time - {T8})/{tedge}, 0), 1)
rvt vts vtune 10k
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
* trim code 0..7 counted up twice, the bits' edges at T1..T15
bt0 t0 0 v = {vdd}*(rmp({T1}) - rmp({T2}) + rmp({T3}) - rmp({T4}) + rmp({T5}) - rmp({T6})
+ + rmp({T7}) - rmp({T8}) + rmp({T9}) - rmp({T10}) + rmp({T11}) - rmp({T12}) + rmp({T13})
+ - rmp({T14}) + rmp({T15}))
bt1 t1 0 v = {vdd}*(rmp({T2}) - rmp({T4}) + rmp({T6}) - rmp({T8}) + rmp({T10}) - rmp({T12})
+ + rmp({T14}))
bt2 t2 0 v = {vdd}*(rmp({T4}) - rmp({T8}) + rmp({T12}))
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
let te = vector(16)
let s = 0
while s < 16
  let te[s] = te$&s
  let s = s + 1
end
let fs = vector(16)
let flo = vector(8)
let fhi = vector(8)
let settle = 0
let sworst = -1
tran $&hstep $&tstop 0 $&hstep
let vd = v(tankp) - v(tankn)
let tv = time
let s = 0
while s < 16
  let w = 0
  while w < 2
    let t0w = te[s] - twin - (1 - w)*tgap
    let za = -1
    let per = -1
    meas tran za when vd=0 rise=2 from=$&t0w
    meas tran per trig vd val=0 rise=2 td=$&t0w targ vd val=0 rise=22 td=$&t0w
    if za <= 0 or per <= 0 or za + per > te[s]
      echo "tune: slot $&s window $&w not read"
      quit 1
    end
    let inwin = (tv ge za) and (tv le za + per)
    if mean(inwin)*length(inwin) > per/hstep + 2
      echo "tune: slot $&s window $&w holds steps shorter than hstep"
      quit 1
    end
    let fr = 20/per
    let fw = tan(pi*fr*hstep)/(pi*hstep)/1e6
    if w = 0
      let f1 = fw
    end
    let w = w + 1
  end
  let fs[s] = fw
  let d = 1000*abs(fw - f1)
  if d > settle
    let settle = d
    let sworst = s
  end
  let s = s + 1
end
let k = 0
while k < 8
  let fhi[k] = fs[k]
  let flo[k] = fs[k+8]
  if fs[k+8] > fs[k]
    let fhi[k] = fs[k+8]
    let flo[k] = fs[k]
  end
  let a = flo[k]
  let b = fhi[k]
  echo "f_lo_t$&k = $&a"
  echo "f_hi_t$&k = $&b"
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
echo "settle_slot = $&sworst"
.endc
.end
