munco vtune_sweep: small-signal carrier against Vtune at trim code 3 (review R1, R24)
* munco_core at DAC code 0 (no tail current: the tank's small-signal resonance without the
* pairs' negative conductance, which the oscillating carrier of the tune bench sits a few MHz
* above), with the bench coil, the 100 fF loads and the envelope detector on the tank, off as
* after done (rst and en low): every block that loads the tank in operation (review R24). An .ac
* from the operating point at each Vtune, 0 to 1.8 V in 0.1 V steps; the resonance is where the
* imaginary part of the tank's differential admittance crosses zero.
*   f_mhz_vNN  resonance at Vtune = NN/10 V
*   span_pct   |f(1.5 V) - f(0.3 V)| / f(0.9 V), the tuning range inside 0.3-1.5 V
*   vmid_v     the Vtune where f crosses the middle of f(0) and f(1.8 V), the C-V step's middle
*              (either way: the carrier falls as Vtune rises since the varactors' gates went on
*              vtune, review R41; -1 if no crossing, which fails the rows)
*   kvco_mhz_v |slope| at 0.9 V, from 0.8 and 1.0 V (small-signal)
* Rows: varactor_mid at each corner's own supply, varactor_mid_1v62 and varactor_mid_1v98 at
* the supply ends (0.7-1.1 V, review R1, R26). The drawn core alone has its own deck of the same
* measurement, benches/core_cv.sp (signoff/core.toml).

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param vt=0.9 lcoil=47n

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 {vt}
rvt vts vtune 10k
* trim code 3
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
ven en 0 {vdd}
* the probe: 1 A differential across the tank
iinj tankn tankp dc 0 ac 1

* ---- DUT: munco_core at DAC code 0, the bench coil, the 100 fF loads and the detector (off) ----
xc tankp tankn vtune ibias 0 0 0 0 0 t2 t1 t0 en vdd 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet

* ---- Measure ----
.control
let fv = vector(19)
let k = 0
while k < 19
  let v = k/10
  alterparam vt = $&v
  reset
  ac lin 401 330e6 530e6
  let y = 1/(v(tankp) - v(tankn))
  let yi = imag(y)
  meas ac f0 when yi=0
  set f0s = "$&f0"
  destroy all
  setplot const
  let fv[k] = $f0s/1e6
  let fk = fv[k]
  if k < 10
    echo "f_mhz_v0$&k = $&fk"
  else
    echo "f_mhz_v$&k = $&fk"
  end
  let k = k + 1
end
let span_pct = 100*abs(fv[15] - fv[3])/fv[9]
let kvco = abs(fv[10] - fv[8])/0.2
let fmid = (fv[0] + fv[18])/2
let vmid = -1
let k = 0
while k < 18
  if (fv[k] - fmid)*(fv[k+1] - fmid) <= 0
    if fv[k+1] <> fv[k]
      let vmid = (k + (fmid - fv[k])/(fv[k+1] - fv[k]))/10
    end
  end
  let k = k + 1
end
echo "span_pct = $&span_pct"
echo "vmid_v = $&vmid"
echo "kvco_mhz_v = $&kvco"
.endc
.end
