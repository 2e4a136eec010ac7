munco ith_ac: small-signal estimate of the oscillation threshold current (review R9, R17)
* Source of every figure: munco_core measured through its ports alone, no inner node. signoff
* simulates the core's schematic (analog/munco_core.spice and the blocks it names) until
* signoff/munco.toml gives munco_core a layout, and the extracted core from then on.
*
* munco_core with the bench coil, the 100 fF loads and the envelope detector on the tank, off as
* after done (rst and en low), every block that loads the tank in operation (review R24); the
* detector's supply hangs on the vdd node ahead of the probe, so its current is not in i(vicore).
* At each DAC code the operating point sits at the balanced (not oscillating) state; a
* differential .ac current finds the tank's resonance f0 (Im Y = 0) and its net conductance
* G = Re Y there. G > 0: losses win; G < 0: the pairs' negative conductance wins and the tank
* oscillates.
* Tail current (review R17): a 0 V source vicore feeds the core's vdd port and the 6 uA bias
* hangs on the vdd node ahead of it. The tail current at code c is i(vicore) at that code's
* operating point minus i(vicore) at code 0 (en high, every DAC branch off): munco_vref's two
* 4 uA branches are the same at every code and cancel, the DAC's reference (ibias) and the
* switches' gates are fed by the bench's own sources, and what is left is the current that
* enters through the PMOS pair and leaves through the NMOS pair and the DAC, plus leakage.
*   rp_ohm_tK   1/G at code 0 (no tail current): the tank's whole loss, coil, trim switches,
*               varactors, bias resistors, the off pairs and the detector's common-mode tap
*               (Rp_eff of the architecture)
*   ith_ua_tK   tail current where G crosses zero, interpolated between codes
*   f0_mhz_tK   small-signal resonance at that code
* for trim codes 0 and 7, Vtune 0.9 V. The corner of interest is ss_hot.

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param code=0 trim=0 lcoil=47n

* ---- Sources ----
vdd vdd 0 {vdd}
* the core's supply current: the probe of this bench
vicore vdd vddc 0
* 6 uA bias from the vdd node, ahead of the probe
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 0.9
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

* ---- DUT: munco_core, the bench coil, the 100 fF loads and the detector (off) ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vddc 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet
iinj tankn tankp dc 0 ac 1

* ---- Measure ----
.control
let kt = 0
while kt < 2
  let tr = 7*kt
  alterparam trim = $&tr
  let gprev = 0
  let iprev = 0
  let i0 = 0
  let ith = -1
  let fth = 0
  let c = 0
  while c < 32
    alterparam code = $&c
    reset
    op
    let it = i(vicore)
    set itl = "$&it"
    ac lin 401 330e6 530e6
    let y = 1/(v(tankp) - v(tankn))
    let yi = imag(y)
    let yr = real(y)
    meas ac f0 when yi=0
    meas ac g0 find yr at=f0
    set f0s = "$&f0"
    set g0s = "$&g0"
    destroy all
    setplot const
    if c = 0
      let i0 = $itl
    end
    let itail = $itl - i0
    let g0 = $g0s
    let f0 = $f0s
    if c = 0
      let rp = 1/g0
      echo "rp_ohm_t$&tr = $&rp"
    end
    if g0 < 0
      if ith < 0
        let ith = (iprev + (itail - iprev)*gprev/(gprev - g0))*1e6
        let fth = f0/1e6
      end
    end
    let gprev = g0
    let iprev = itail
    let c = c + 1
  end
  echo "ith_ua_t$&tr = $&ith"
  echo "f0_mhz_t$&tr = $&fth"
  let kt = kt + 1
end
.endc
.end
