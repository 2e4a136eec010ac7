munco steps: the transmit state's step responses, a Vtune step and a supply step (reviews R38, R40)
* munco_core with the envelope detector on the tank, off as after done (rst and en low: it
* loads the tank as in the transmit state, review R24), the bench coil and the two 100 fF
* loads; trim 3, en high, the DAC at code 12 at every corner (push's code and reasons: inside
* the calibrated codes' range and at or above every corner's threshold code). The corner's own
* vdd, temperature and process.
* Vtune through the data source's 10 kOhm that the datasheet states (review R38): vtune's pin
* sees the source through rvt, and the core's own bypass (XCT) behind it.
* Timeline (from the operating point, no .ic; push's 10 mV differential kick at 1 ns):
*   0-2.0 us      settling at Vtune 0.9 V. From the operating point the carrier settles with the
*                 channel bias (vch and the channels' 30 kOhm behind the coupling MIMs; a time
*                 constant of about 0.55 us). A 14 us run of this circuit (schematic core, trim
*                 3, code 12, Vtune 0.9 V through 10 kOhm, 100 ns windows, then this deck's
*                 Vtune step at 6 us and a supply step at 10 us) read it 48 kHz (tt) and 83 kHz
*                 (ss_cold) above its value at 3-6 us in the window that starts at 2.0 us, and
*                 within 100 kHz from the windows starting at 1.7 us (tt) and 2.0 us (ss_cold).
*                 f_before (1.5-2.0 us) thus stands 89 kHz (tt) and 154 kHz (ss_cold) above
*                 the settled carrier, 1.2-2.1% of the Vtune step's 7.3 MHz, which moves
*                 vstep_err_pct by as much of itself; fwin_before_khz shows the drift left at
*                 each corner (-29 to -71 kHz over 250 ns at the four corners)
*   tv = 2.0 us   (a) Vtune 0.9 -> 1.2 V at the source, a 100 ns edge
*   tret = 4.8 us Vtune back 1.2 -> 0.9 V (100 ns), so that the supply step meets the state at
*                 Vtune 0.9 V, where the C-V step's middle and the largest |KVCO| lie (review
*                 R40's case). At 1.2 V the supply step moves the carrier about a third as far:
*                 +0.68 MHz (tt) and +0.63 MHz (ss_cold) in the 14 us run, against +1.91 MHz at
*                 0.9 V (tt, this deck)
*   tsup = 6.6 us (b) vdd + 50 mV with a 20 ns edge, 1.8 us after the return (the 14 us run's
*                 Vtune step had left 9 kHz of its 7.3 MHz change by 2 us); the run ends at
*                 tsup + 3.02 us, 9.62 us in all
* After a Vtune step the carrier moves with the same bias time constant (vch is kicked by the
* gates' edge through the varactors): in the 14 us run it lay 9 kHz (tt) and 9 kHz (ss_cold)
* from its value 3-4 us later at 2 us after the step.
* Carrier: from interpolated rising zero crossings of v(tankp) - v(tankn) over a whole number of
* periods in each window (push's and fsk's reading: the first crossing after the window's
* start, the last that ends a whole period before its end), corrected for the trapezoidal
* rule's warping at the 63.4 ps step, f = tan(pi f' h)/(pi h) (push's header). 100 ns windows
* scatter by about +-25 kHz about a steady carrier at this step (the 14 us run, after the
* supply step), so the 2 us reading takes 200 ns.
* Figures:
*   f_before_mhz        carrier over 1.5-2.0 us, before the Vtune step
*   fwin_before_khz     its second 250 ns less its first (the settling left before the step)
*   f_2us_mhz           carrier over tv + 1.9 to tv + 2.1 us (centred 2 us after the edge starts)
*   f_final_mhz         carrier over tv + 2.4 to tv + 2.8 us
*   fwin_final_khz      f_final less the carrier over tv + 2.0 to tv + 2.4 us (it has stopped)
*   vstep_err_pct       100 (f_2us - f_final)/(f_final - f_before) (own row, at most 1% either way)
*   kvco_step_mhz_v     (f_final - f_before)/0.3 V, the mean KVCO over 0.9-1.2 V (negative: the
*                       carrier falls as Vtune rises)
*   f_sup_before_mhz    carrier over tsup - 0.5 us to tsup, back at Vtune 0.9 V: the supply
*                       step's reference; f_back_khz: it less f_before (each lies off the settled
*                       carrier: f_before above it by the start's tail, f_sup_before about 50 kHz
*                       under it by the return's, tt and ss_cold)
*   supply_peak_mhz     the largest |f - f_sup_before| over twenty-five 100 ns windows, tsup to
*                       tsup + 2.5 us (recorded row, review R40); supply_peak_signed_mhz keeps
*                       its sign
*   f_sup_final_mhz     carrier over tsup + 2.5 to tsup + 3.0 us (its difference from
*                       f_sup_before is no pushing figure: the return step's tail, about 50 kHz
*                       at tsup at tt and ss_cold, is in it)
*   supply_settle_us    the end of the last 100 ns window after tsup whose carrier lies more than
*                       100 kHz from f_sup_final, 0 if none (recorded row, review R40); if that
*                       is the last window the deck says so (the figure is then a floor)
* Each 100 ns window's carrier after tsup is echoed as well (not a figure).
* A window without a whole period of crossings, or a tank under 50 mV peak in the windows before
* each step and the last, stops the deck (quit 1) before any figure.
* Cost: 78-106 CPU-seconds a corner at 63.4 ps (nine signoff sim runs at the four corners,
* schematic core, on a machine shared with other runs): the return to 0.9 V adds 1.8 us of the
* 9.62.

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
* hs: calibrate's, fsk's and push's step, 63.4 ps
.param code=12 trim=3 hs=63.4p
* the run ends 20 ns after the last window, so that every crossing search finds its next crossing
.param tv=2u tret=4.8u tsup=6.6u tend=9.62u
.param vdd2={vdd+0.05}
.csparam hs={hs}
.csparam tv={tv}
.csparam tret={tret}
.csparam tsup={tsup}
.csparam tend={tend}

* ---- Sources ----
* the supply: vdd, then +50 mV with a 20 ns edge at tsup; the digital pins (en, d4..d0, t2..t0)
* stay at the start's vdd, so that the step is the supply's alone
vdd vdd 0 PWL(0 {vdd} {tsup} {vdd} {tsup+20n} {vdd2})
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: 0.9 V, the step to 1.2 V at tv and back at tret, 100 ns edges, through 10 kOhm
vtune vts 0 PWL(0 0.9 {tv} 0.9 {tv+100n} 1.2 {tret} 1.2 {tret+100n} 0.9)
rvt vts vtune 10k
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
* the transient's start: 28.6 uA for 1 ns across the tank at 1 ns, 10 mV differential (push's)
ikick tankn tankp PULSE(0 28.6u 1n 0.1n 0.1n 0.9n 1)

* ---- DUT: munco_core, the detector off, the bench coil and the 100 fF loads ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f

* ---- Measure ----
.control
save v(tankp) v(tankn)
let h = hs
let te = tend
tran $&h $&te 0 $&h
let vd = v(tankp) - v(tankn)
* ---- the carrier's windows, one table: wa (start), wb (end) ----
*   0  f_before, 1 and 2 its halves; 3  2 us after tv; 4, 5  tv + 2.0-2.4 and 2.4-2.8 us;
*   6  before tsup; 7..31  100 ns windows from tsup; 32  tsup + 2.5-3.0 us
let nw = 33
let wa = vector(nw)
let wb = vector(nw)
let wa[0] = tv - 0.5u
let wb[0] = tv
let wa[1] = tv - 0.5u
let wb[1] = tv - 0.25u
let wa[2] = tv - 0.25u
let wb[2] = tv
let wa[3] = tv + 1.9u
let wb[3] = tv + 2.1u
let wa[4] = tv + 2.0u
let wb[4] = tv + 2.4u
let wa[5] = tv + 2.4u
let wb[5] = tv + 2.8u
let wa[6] = tsup - 0.5u
let wb[6] = tsup
let k = 0
while k < 25
  let wa[7+k] = tsup + k*0.1u
  let wb[7+k] = tsup + (k+1)*0.1u
  let k = k + 1
end
let wa[32] = tsup + 2.5u
let wb[32] = tsup + 3.0u
* the tank must oscillate: a run whose tank does not (numerical noise can still cross zero) stops
* here; the peak of v(tankp) - v(tankn) in the windows before each step and the last, over 50 mV
let ka = vector(4)
let ka[0] = 0
let ka[1] = 3
let ka[2] = 6
let ka[3] = 32
let j = 0
while j < 4
  let kk = ka[j]
  let ta = wa[kk]
  let tb = wb[kk]
  meas tran apk max vd from=$&ta to=$&tb
  if apk < 0.05
    echo "steps: the tank is not oscillating in $&ta to $&tb s (peak $&apk V), so no figure"
    quit 1
  end
  let j = j + 1
end
* carrier in each window (fsk's search): the first rising crossing c1 after wa, the period
* estimated from ten, then np, the number of whole periods from c1 that end inside the window,
* found exactly: down while crossing np + 1 (c1 is crossing 1) lies past wb or is missing, then
* up while crossing np + 2 still lies inside. A search of more than 100 steps is a fault.
let fw = vector(nw)
let bad = 0
let k = 0
while k < nw
  let ta = wa[k]
  let tb = wb[k]
  let fw[k] = -1
  let c1 = -1
  let c2 = -1
  meas tran c1 when vd=0 rise=1 from=$&ta
  meas tran c2 when vd=0 rise=11 from=$&ta
  if c1 > 0
    if c2 > c1
      let np = floor((tb - c1)/((c2 - c1)/10))
      if np < 1
        let np = 1
      end
      let steps = 0
      let rn = np + 1
      let c3 = 2*tb
      meas tran c3 when vd=0 rise=$&rn from=$&ta
      while c3 > tb
        if np < 2
          break
        end
        if steps > 99
          break
        end
        let np = np - 1
        let rn = np + 1
        let c3 = 2*tb
        meas tran c3 when vd=0 rise=$&rn from=$&ta
        let steps = steps + 1
      end
      while steps < 100
        let rn = np + 2
        let c4 = 2*tb
        meas tran c4 when vd=0 rise=$&rn from=$&ta
        if c4 > tb
          break
        end
        let np = np + 1
        let c3 = c4
        let steps = steps + 1
      end
      if steps < 100
        if c3 > c1
          if c3 <= tb
            let fw[k] = np/(c3 - c1)/1e6
          end
        end
      end
    end
  end
  if fw[k] < 0
    let bad = bad + 1
    echo "steps: carrier window $&k ($&ta to $&tb s) without a whole period of crossings: c1 $&c1, c2 $&c2"
  end
  let k = k + 1
end
if bad > 0
  echo "steps: $&bad carrier windows without crossings (the tank is not oscillating there), so no figure"
  quit 1
end
* the trapezoidal rule's warping at the step h
let pih = 3.14159265358979*h
let fw = tan(pih*fw*1e6)/pih/1e6
* ---- (a) the Vtune step ----
let f_before_mhz = fw[0]
let fwin_before_khz = (fw[2] - fw[1])*1000
let f_2us_mhz = fw[3]
let f_final_mhz = fw[5]
let fwin_final_khz = (fw[5] - fw[4])*1000
if abs(f_final_mhz - f_before_mhz) < 0.01
  echo "steps: the Vtune step moved the carrier by less than 10 kHz, so no vstep_err_pct"
  quit 1
end
let vstep_err_pct = 100*(f_2us_mhz - f_final_mhz)/(f_final_mhz - f_before_mhz)
let kvco_step_mhz_v = (f_final_mhz - f_before_mhz)/0.3
echo "f_before_mhz = $&f_before_mhz"
echo "fwin_before_khz = $&fwin_before_khz"
echo "f_2us_mhz = $&f_2us_mhz"
echo "f_final_mhz = $&f_final_mhz"
echo "fwin_final_khz = $&fwin_final_khz"
echo "vstep_err_pct = $&vstep_err_pct"
echo "kvco_step_mhz_v = $&kvco_step_mhz_v"
* ---- (b) the supply step, back at Vtune 0.9 V ----
let f_sup_before_mhz = fw[6]
let f_back_khz = (fw[6] - fw[0])*1000
let f_sup_final_mhz = fw[32]
let pk = 0
let pks = 0
let lastbad = -1
let k = 0
while k < 25
  let dev = fw[7+k] - f_sup_before_mhz
  if abs(dev) > pk
    let pk = abs(dev)
    let pks = dev
  end
  if abs(fw[7+k] - f_sup_final_mhz) > 0.1
    let lastbad = k
  end
  let f = fw[7+k]
  echo "steps: tsup + $&k x 100 ns: $&f MHz"
  let k = k + 1
end
let supply_peak_mhz = pk
let supply_peak_signed_mhz = pks
let supply_settle_us = (lastbad + 1)*0.1
echo "f_back_khz = $&f_back_khz"
echo "f_sup_before_mhz = $&f_sup_before_mhz"
echo "supply_peak_mhz = $&supply_peak_mhz"
echo "supply_peak_signed_mhz = $&supply_peak_signed_mhz"
echo "f_sup_final_mhz = $&f_sup_final_mhz"
if lastbad > 23
  echo "steps: the carrier was still more than 100 kHz from its final value in the last 100 ns window, so supply_settle_us is a floor"
end
echo "supply_settle_us = $&supply_settle_us"
.endc
.end
