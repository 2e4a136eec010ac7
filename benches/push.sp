munco push: supply pushing of the carrier at Vtune 0.9 V, around both supply ends (review R26)
* munco_core with the envelope detector on the tank, off as after done (rst and en low: it
* loads the tank as in the transmit state, review R24), the bench coil and the two 100 fF loads;
* trim 3, Vtune 0.9 V, en high, the DAC at code 12 at every corner: one code for every corner,
* inside the calibrated codes' range (fsk on this circuit: 11 at tt and ss_cold, 14 at ss_hot,
* 10 at ff_cold; 12 at tt before munco_vref's redesign), tank_noise's operating point, and at
* or above every corner's threshold code (the calibrated code less two: 12 at ss_hot, whose
* 150 mV trip lies above the oscillation threshold), so the tank oscillates at every corner.
* The supply, vsup, is this deck's own parameter (the corner's vdd sets nothing here): vdd,
* the bias and the digital pins (en, trim) follow it; temperature and process are the corner's.
* Carrier at each supply, vsup = 1.57, 1.67, 1.93 and 2.03 V (vdd +- 50 mV about each end):
* Oscillating (the row figures): a transient from the operating point (no .ic) started by a
* differential current kick across the tank (10 mV: 28.6 fC into about 2.86 pF), 4.05 us; the
* carrier from rising zero crossings of v(tankp) - v(tankn) over whole periods (interpolated
* crossings) in two windows, 2.5-3.0 us and 3.5-4.0 us. From the operating point the carrier
* settles as the tank's common mode moves with the growing amplitude and the varactors'
* channels follow it back to vch through their 30 kOhm and the replica's 1/gm: its distance
* from the final value fell by about 0.55 every 0.25 us (time constant about 0.4 us; the carrier
* every 0.25 us through a one-off deck, schematic core, tt, code 12), so within about 2 kHz
* by 3 us.
* With the gate-biased varactors of issue 11 it took 4 us, and these windows stood at 4.0-4.5
* and 5.0-5.5 us in a 5.55 us run.
*   f_tr_mhz_1v57 ... _2v03        the carrier in the second window
*   fwin_khz_1v57 ... _2v03        the second window's carrier less the first's (settling check)
*   amp_tr_mv_1v57 ... _2v03       the peak of v(tankp) - v(tankn) in the second window
*   push_1v62_mhz_v = (f_tr(1.67 V) - f_tr(1.57 V))/0.1 V, push_1v98_mhz_v = (f_tr(2.03 V) -
*                                  f_tr(1.93 V))/0.1 V (own rows, at most 5 MHz/V either way)
* Small-signal, for comparison: at each supply the operating point (the balanced, not oscillating
* state) and the tank's differential admittance Y = 1/(v(tankp) - v(tankn)) under an ac 1 current
* across it; the resonance is where Im Y = 0 (as benches/vtune_sweep.sp and ith_ac.sp).
*   f_ss_mhz_1v57 ... _2v03, push_ss_1v62_mhz_v, push_ss_1v98_mhz_v
*   push_agree_1v62_pct, push_agree_1v98_pct   100 (push_ss - push)/push
* The small-signal figure was meant to serve where it agrees with the oscillating one within 10%
* (issue 11); it did not (at 1.62 V: 0.21 against 0.62 MHz/V at tt, -0.06 against 1.66 at
* ss_cold, this circuit, two transients at 1.57 and 1.67 V): the amplitude grows with the supply
* (278 to 284 mV at tt) and the varactors' large-signal capacitance with it, which the balanced
* operating point does not see. So the rows take the oscillating carrier at all four supplies.

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param vsup=1.62 code=12 trim=3 lcoil=47n kick=0

* ---- Sources ----
vdd vdd 0 {vsup}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 0.9
rvt vts vtune 10k
vd4 d4 0 {vsup*floor(code/16)}
vd3 d3 0 {vsup*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vsup*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vsup*(code-2*floor(code/2))}
vt2 t2 0 {vsup*floor(trim/4)}
vt1 t1 0 {vsup*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vsup*(trim-2*floor(trim/2))}
ven en 0 {vsup}
* the probe of the small-signal resonance (0 in the transient)
iinj tankn tankp dc 0 ac 1
* the transient's start: 28.6 uA for 1 ns across the tank at 1 ns, 10 mV differential
ikick tankn tankp PULSE(0 {kick} 1n 0.1n 0.1n 0.9n 1)

* ---- DUT: munco_core, the detector off, the bench coil and the 100 fF loads ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f

* ---- Measure ----
.control
let vs = vector(4)
let vs[0] = 1.57
let vs[1] = 1.67
let vs[2] = 1.93
let vs[3] = 2.03
set tags = ( _1v57 _1v67 _1v93 _2v03 )
let fss = vector(4)
let k = 0
foreach tag $tags
  let v = vs[k]
  alterparam vsup = $&v
  alterparam kick = 0
  reset
  op
  ac lin 801 330e6 530e6
  let y = 1/(v(tankp) - v(tankn))
  let yi = imag(y)
  let f0 = -1
  meas ac f0 when yi=0
  if f0 < 0
    echo "push: no small-signal resonance at vsup$tag, so no figure"
    quit 1
  end
  set f0s = "$&f0"
  destroy all
  setplot const
  let fss[k] = $f0s/1e6
  let f = fss[k]
  echo "f_ss_mhz$tag = $&f"
  let k = k + 1
end
let push_ss_1v62_mhz_v = (fss[1] - fss[0])/0.1
let push_ss_1v98_mhz_v = (fss[3] - fss[2])/0.1
echo "push_ss_1v62_mhz_v = $&push_ss_1v62_mhz_v"
echo "push_ss_1v98_mhz_v = $&push_ss_1v98_mhz_v"
* ---- the oscillating carrier at the four supplies ----
* step hs as calibrate's, 63.4 ps; the carrier corrected for the trapezoidal rule's frequency
* warping at that step (an LC resonance at f runs at f' = atan(pi f h)/(pi h), so
* f = tan(pi f' h)/(pi h): about +1.1 MHz at 63.4 ps). Against 31.7 ps (issue 11's step, whose
* correction runs at the half and the quarter step confirmed within 1 kHz): the four carriers
* 6-8 kHz lower, push_1v62_mhz_v 0.60 against 0.62 and push_1v98_mhz_v 0.46 against 0.46, at
* half the CPU (142 s against 275 s; tt, extracted core, design note 55)
let hs = 63.4e-12
let pih = 3.14159265358979*hs
let ftr = vector(4)
set tags = ( _1v57 _1v67 _1v93 _2v03 )
let k = 0
foreach tag $tags
  let v = vs[k]
  alterparam vsup = $&v
  alterparam kick = 28.6u
  reset
  save v(tankp) v(tankn)
  tran $&hs 4.05u 0 $&hs
  let vd = v(tankp) - v(tankn)
  let fw = vector(2)
  let j = 0
  while j < 2
    let ta = 2.5u + j*1u
    let tb = ta + 0.5u
    let c1 = -1
    let c2 = -1
    let c3 = -1
    meas tran c1 when vd=0 rise=1 from=$&ta
    meas tran c2 when vd=0 rise=11 from=$&ta
    if c2 > c1
      if c1 > 0
        let np = floor((tb - c1)/((c2 - c1)/10)) + 1
        let c3 = 2*tb
        let tries = 0
        while c3 > tb
          let np = np - 1
          let rn = np + 1
          let c3 = 2*tb
          meas tran c3 when vd=0 rise=$&rn from=$&ta
          let tries = tries + 1
          if tries > 3
            break
          end
        end
      end
    end
    if c3 > tb
      let c3 = -1
    end
    if c3 < c1
      echo "push: no carrier in the window at $&ta s, vsup$tag, so no figure"
      quit 1
    end
    if c1 < 0
      echo "push: no carrier in the window at $&ta s, vsup$tag, so no figure"
      quit 1
    end
    let fw[j] = tan(pih*np/(c3 - c1))/pih/1e6
    let j = j + 1
  end
  meas tran pk max vd from=3.5u to=4.0u
  let apk = pk*1000
  let fa = fw[1]
  let fdk = (fw[1] - fw[0])*1000
  set fas = "$&fa"
  echo "f_tr_mhz$tag = $&fa"
  echo "fwin_khz$tag = $&fdk"
  echo "amp_tr_mv$tag = $&apk"
  destroy all
  setplot const
  let ftr[k] = $fas
  let k = k + 1
end
let push_1v62_mhz_v = (ftr[1] - ftr[0])/0.1
let push_1v98_mhz_v = (ftr[3] - ftr[2])/0.1
echo "push_1v62_mhz_v = $&push_1v62_mhz_v"
echo "push_1v98_mhz_v = $&push_1v98_mhz_v"
let push_agree_1v62_pct = 100*(push_ss_1v62_mhz_v - push_1v62_mhz_v)/push_1v62_mhz_v
let push_agree_1v98_pct = 100*(push_ss_1v98_mhz_v - push_1v98_mhz_v)/push_1v98_mhz_v
echo "push_agree_1v62_pct = $&push_agree_1v62_pct"
echo "push_agree_1v98_pct = $&push_agree_1v98_pct"
.endc
.end
