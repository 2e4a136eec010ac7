munco fsk: the transmit state: calibration, a 10 us hold, the Vtune walk, en low and high again
* The whole transmitter (munco_tx: munco_core, the detector, the comparator and the FSM in
* d_cosim; needs `make cosim`) with the bench coil and the two 100 fF loads, trim code 3, the
* threshold of benches/vthr.spice and the seeded tank noise of benches/calibrate.sp (the same
* sources, sized from benches/tank_noise.spice). Review R26-R27, issue 11 part 3.
* Timeline: clock 5 MHz (rising edges at k*200 ns); rst_n rises at 0.5 us on a falling clock edge
* and en is high from the start, as in calibrate; done rises 43 edges later (about 9.0 us);
* Vtune holds 0.9 V to 19.05 us (the hold: at least 10 us after done for any count up to 45,
* checked below), then walks 0.3, 0.6, 0.85, 0.95, 1.2, 1.5 and 0.9 V, each level 0.5 us after
* an edge of 100 ns (the two levels of the large-signal KVCO stand next to each other, and the
* walk ends at 0.9 V so that en's step below is not mixed with a Vtune step); en falls at
* 23.25 us, rises at 24.25 us (a 1 ns edge) followed by calibrate's 40 uV differential kick, and
* the run ends 4.05 us later (28.3 us). Every edge sits 50 ns off the clock's, so that no two
* breakpoints coincide. Time step: tstep at most (see Parameters).
* Carrier: from rising zero crossings of v(tankp) - v(tankn) (meas interpolates them linearly
* between time points) over a whole number of periods in the window: the first crossing after
* the window's start, the last that ends a whole period before its end; then corrected for the
* trapezoidal rule's frequency warping at the step (see Measure; fcorr_khz prints its size).
* Amplitude: cycle peaks of v(tankp) - v(tankn), in windows one carrier period long from a
* rising zero crossing, as calibrate reads its hold.
* Figures:
*   cycles, final_code        as calibrate (cycles only if fail never rose and done rose)
*   f_mhz_vNN                 carrier at each Vtune level (NN: 03, 06, 085, 095, 12, 15, 09),
*                             over the level's 0.5 us after its edge
*   fdrift_vt_khz             the greatest difference, over the levels, between the carrier of a
*                             level's second and first 250 ns (a check that each level has settled)
*   amp_mv_vNN                mean cycle peak at each level
*   amp_vt_min_mv, amp_vt_max_mv   least and greatest cycle peak over every level (own rows)
*   kvco_mhz_v                |f(0.95 V) - f(0.85 V)|/0.1 V: the large-signal |KVCO| at 0.9 V
*                             (the carrier falls as Vtune rises, review R41; own row kvco_09)
*   kvco_max_mhz_v, kvco_min_mhz_v, kvco_ratio   the greatest and least |K| over the walk's five
*                             intervals inside 0.3-1.5 V and their ratio (own row kvco_ratio, R37)
*   amp_hold_first_mv, amp_hold_last_mv   mean cycle peak over the first and the last
*                             microsecond of the 10 us after done; hold_drift_pct: the last
*                             against the first, in % (own row)
*   f_done_KKus               carrier over [K, K+1) us after done, K = 0..9 (the hold)
*   f_en_KKus                 carrier over [K, K+1) us after en rises, K = 0..3
*   settle_done_us, settle_en_us   the end of the last 100 ns window after the event whose
*                             carrier lies more than 100 kHz from the final value (the last
*                             microsecond's, f_done_09us and f_en_03us), 0 if none (own rows)
*   slide_done_khz            f_done_09us - f_done_00us
* A measure that fails stops the deck (quit 1) before any figure that rests on it.

* ---- Include ----
.include $ROOT/benches/vthr.spice
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_tx.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/tank_noise.spice

* ---- Parameters ----
* tstep: the largest step that keeps final_code, every amplitude within 0.5% and every carrier
* (corrected, see Measure) within 20 kHz of a run at half the step: 63.3 ps against 31.65 ps
* at ff_cold, munco_vref of commit 0760214, extracted core: the same code, amplitudes within
* 0.09%, carriers within 17 kHz (the correction's residue, which grows as h^2: 79 ps would
* leave about 27 kHz); 6-8 minutes a run against 13-14 at 31.65 ps. Not a divisor of the
* bridges' 1 ns delay (calibrate's header: a time point within 1e-22 s of a bridge event
* stopped a run at exactly 40 ps). Uncorrected, the trapezoidal rule's carrier moved 207 kHz
* from 31.7 to 15.85 ps (an oscillating core alone at tt): a step of about 10 ps would be needed.
.param tstep=63.3p
.csparam ts_tran={tstep}

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* Vtune: 0.9 V through the calibration and the hold, then the walk (levels 0.5 us after 100 ns
* edges starting at 19.05 + 0.6 k us)
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 PWL(0 0.9 19.05u 0.9 19.15u 0.3 19.65u 0.3 19.75u 0.6 20.25u 0.6 20.35u 0.85
+ 20.85u 0.85 20.95u 0.95 21.45u 0.95 21.55u 1.2 22.05u 1.2 22.15u 1.5 22.65u 1.5 22.75u 0.9)
rvt vts vtune 10k
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
vrst rst_n 0 PWL(0 0 500.3n 0 501.3n {vdd})
ven en 0 PWL(0 {vdd} 23.25u {vdd} 23.251u 0 24.25u 0 24.251u {vdd})
Ethn thn 0 rep 0 1
Ethp threp 0 rep 0 1
vthr thp threp {vthr}
* tank noise: calibrate's, munco_tank_noise of benches/tank_noise.spice (issue 16; until then
* this deck's source carried a delay with which ngspice 45 never moved it, design note 48)
xnoise tankn tankp munco_tank_noise
* calibrate's 40 uV differential kick when en rises again (Q = 2.86 pF * 40 uV in 1 ns), 0.7 ns
* after en's edge ends: with both at 24.251 us the run stopped there (timestep too small, tt,
* extracted core, tstep 31.7 ps)
ikick tankn tankp PULSE(0 0.115u 24.2517u 0.1n 0.1n 0.9n 1)

* ---- DUT: munco_tx, the bench coil and the 100 fF loads ----
xtx vdd 0 tankp tankn vtune ibias clk rst_n en t2 t1 t0 thp thn rep done fail munco_tx
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f

* ---- Measure ----
.control
save v(tankp) v(tankn) v(done) v(fail) v(en) v(clk) v(rst_n) v(vdd) v(xtx.d4) v(xtx.d3) v(xtx.d2) v(xtx.d1) v(xtx.d0)
let tsv = ts_tran
tran $&tsv 28.3u 0 $&tsv
let vd = v(tankp) - v(tankn)
let vh = mean(v(vdd))/2
let bad = 0
* ---- calibration, as calibrate ----
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_clk0 when v(clk)=$&vh rise=1
meas tran vfail_max max v(fail)
let t_done = -1
meas tran t_done when v(done)=$&vh rise=1
if t_done < 0
  echo "fsk: done never rose, so no figure"
  quit 1
end
let cycles = floor((t_done - t_clk0)/200n) - floor((t_rst - t_clk0)/200n)
if vfail_max < vh
  echo "cycles = $&cycles"
else
  echo "fsk: fail rose, so no cycles figure"
end
let code = 16*(v(xtx.d4) gt vh) + 8*(v(xtx.d3) gt vh) + 4*(v(xtx.d2) gt vh) + 2*(v(xtx.d1) gt vh) + (v(xtx.d0) gt vh)
let tend_hold = t_done + 10u
if tend_hold > 19.05u
  echo "fsk: done at $&t_done leaves less than 10 us before the Vtune walk, so no figure"
  quit 1
end
meas tran codef find code at=$&tend_hold
echo "final_code = $&codef"
let t_en = -1
meas tran t_en when v(en)=$&vh rise=1 from=24u
if t_en < 0
  echo "fsk: en never rose again, so no figure"
  quit 1
end
* ---- the carrier's windows, one table: wa (start), wb (end) ----
*   0..6      the Vtune levels (0.5 us after each edge)
*   7..13     their first 250 ns, 14..20 their second 250 ns
*   21..30    the microseconds after done, 31..34 after en
*   35..134   100 ns windows after done (10 us), 135..174 after en (4 us)
let nw = 175
let wa = vector(nw)
let wb = vector(nw)
let k = 0
while k < 7
  let tl = 19.15u + k*0.6u
  let wa[k] = tl
  let wb[k] = tl + 0.5u
  let wa[k+7] = tl
  let wb[k+7] = tl + 0.25u
  let wa[k+14] = tl + 0.25u
  let wb[k+14] = tl + 0.5u
  let k = k + 1
end
let k = 0
while k < 10
  let wa[21+k] = t_done + k*1u
  let wb[21+k] = t_done + (k+1)*1u
  let k = k + 1
end
let k = 0
while k < 4
  let wa[31+k] = t_en + k*1u
  let wb[31+k] = t_en + (k+1)*1u
  let k = k + 1
end
let k = 0
while k < 100
  let wa[35+k] = t_done + k*0.1u
  let wb[35+k] = t_done + (k+1)*0.1u
  let k = k + 1
end
let k = 0
while k < 40
  let wa[135+k] = t_en + k*0.1u
  let wb[135+k] = t_en + (k+1)*0.1u
  let k = k + 1
end
* carrier in each window: the first rising crossing c1 after wa, the period estimated from ten,
* then np, the number of whole periods from c1 that end inside the window, found exactly: down
* while crossing np + 1 (c1 is crossing 1) lies past wb or is missing, then up while crossing
* np + 2 still lies inside. Until issue 16 the search went down only, and gave up after three
* tries: in the first microsecond after en rises the carrier still slides (design note 45), the
* ten periods after c1 mispredicted that window's count by more than three, and it read nothing
* with the tank noise on (design note 56). A search that needs more than 100 steps is a fault.
let fw = vector(nw)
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
    echo "fsk: carrier window $&k ($&ta to $&tb s) without a reading: c1 $&c1, c2 $&c2"
  end
  let k = k + 1
end
if bad > 0
  echo "fsk: $&bad carrier windows without crossings, so no figure"
  quit 1
end
* the trapezoidal rule's frequency warping at the step h (ngspice's default method; the steps
* run at tstep): an LC resonance at f is simulated at f' = atan(pi f h)/(pi h), so
* f = tan(pi f' h)/(pi h); fcorr_khz: the correction at the hold's last microsecond
let pih = 3.14159265358979*ts_tran
let fraw = fw[30]
let fw = tan(pih*fw*1e6)/pih/1e6
let fcorr_khz = (fw[30] - fraw)*1000
echo "fcorr_khz = $&fcorr_khz"
* ---- cycle peaks in the amplitude windows: 0..6 the levels, 7 and 8 the hold's first and last
* microsecond ----
let na = 9
let aa = vector(na)
let ab = vector(na)
let k = 0
while k < 7
  let aa[k] = wa[k]
  let ab[k] = wb[k]
  let k = k + 1
end
let aa[7] = t_done
let ab[7] = t_done + 1u
let aa[8] = t_done + 9u
let ab[8] = t_done + 10u
let amean = vector(na)
let amin = vector(na)
let amax = vector(na)
let k = 0
while k < na
  let za = -1
  let zb = -1
  let t0w = aa[k]
  let t1w = ab[k]
  meas tran za when vd=0 rise=1 from=$&t0w
  meas tran zb when vd=0 rise=21 from=$&t0w
  if za < 0
    echo "fsk: no crossing in amplitude window $&k, so no figure"
    quit 1
  end
  if zb < za
    echo "fsk: no crossing in amplitude window $&k, so no figure"
    quit 1
  end
  let per = (zb - za)/20
  let ta = za
  let pmin = 1e3
  let pmax = -1e3
  let psum = 0
  let n = 0
  while n < 2000
    let tb = ta + per
    if tb > t1w
      break
    end
    meas tran pk max vd from=$&ta to=$&tb
    let psum = psum + pk
    if pk < pmin
      let pmin = pk
    end
    if pk > pmax
      let pmax = pk
    end
    let ta = tb
    let n = n + 1
  end
  let amean[k] = 1000*psum/n
  let amin[k] = 1000*pmin
  let amax[k] = 1000*pmax
  let k = k + 1
end
* ---- figures: the Vtune levels, in the walk's order ----
set tags = ( v03 v06 v085 v095 v12 v15 v09 )
let avmin = 1e6
let avmax = -1e6
let fdmax = 0
let k = 0
foreach tag $tags
  let f = fw[k]
  let a = amean[k]
  echo "f_mhz_$tag = $&f"
  echo "amp_mv_$tag = $&a"
  if amin[k] < avmin
    let avmin = amin[k]
  end
  if amax[k] > avmax
    let avmax = amax[k]
  end
  let fd = abs(fw[k+14] - fw[k+7])*1000
  if fd > fdmax
    let fdmax = fd
  end
  let k = k + 1
end
let amp_vt_min_mv = avmin
let amp_vt_max_mv = avmax
let fdrift_vt_khz = fdmax
let kvco_mhz_v = abs(fw[3] - fw[2])/0.1
* |K| over each interval of the walk (0.3-0.6, 0.6-0.85, 0.85-0.95, 0.95-1.2, 1.2-1.5 V), and
* the greatest over the least (review R37)
let kseg = vector(5)
let kseg[0] = abs(fw[1] - fw[0])/0.3
let kseg[1] = abs(fw[2] - fw[1])/0.25
let kseg[2] = abs(fw[3] - fw[2])/0.1
let kseg[3] = abs(fw[4] - fw[3])/0.25
let kseg[4] = abs(fw[5] - fw[4])/0.3
let kvco_max_mhz_v = vecmax(kseg)
let kvco_min_mhz_v = vecmin(kseg)
if kvco_min_mhz_v <= 0
  echo "fsk: the carrier did not move over a Vtune interval, so no KVCO ratio"
  quit 1
end
let kvco_ratio = kvco_max_mhz_v/kvco_min_mhz_v
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_ratio = $&kvco_ratio"
echo "amp_vt_min_mv = $&amp_vt_min_mv"
echo "amp_vt_max_mv = $&amp_vt_max_mv"
echo "fdrift_vt_khz = $&fdrift_vt_khz"
echo "kvco_mhz_v = $&kvco_mhz_v"
* ---- the hold ----
let amp_hold_first_mv = amean[7]
let amp_hold_last_mv = amean[8]
let hold_drift_pct = 100*(amean[8] - amean[7])/amean[7]
echo "amp_hold_first_mv = $&amp_hold_first_mv"
echo "amp_hold_last_mv = $&amp_hold_last_mv"
echo "hold_drift_pct = $&hold_drift_pct"
* ---- the carrier after done and after en, and its settling ----
let k = 0
while k < 10
  let f = fw[21+k]
  echo "f_done_0{$&k}us = $&f"
  let k = k + 1
end
let k = 0
while k < 4
  let f = fw[31+k]
  echo "f_en_0{$&k}us = $&f"
  let k = k + 1
end
let slide_done_khz = (fw[30] - fw[21])*1000
echo "slide_done_khz = $&slide_done_khz"
let ffin = fw[30]
let lastbad = -1
let k = 0
while k < 100
  if abs(fw[35+k] - ffin) > 0.1
    let lastbad = k
  end
  let k = k + 1
end
let settle_done_us = (lastbad + 1)*0.1
echo "settle_done_us = $&settle_done_us"
let ffin = fw[34]
let lastbad = -1
let k = 0
while k < 40
  if abs(fw[135+k] - ffin) > 0.1
    let lastbad = k
  end
  let k = k + 1
end
let settle_en_us = (lastbad + 1)*0.1
echo "settle_en_us = $&settle_en_us"
.endc
.end
