munco ith_ac: small-signal estimate of the oscillation threshold current (review R9)
* munco_vco, munco_vref, munco_trim and munco_dac wired as in munco_core, with a 0 V source in
* the tail to read the DAC's delivered current; the bench coil and the 100 fF loads. At each
* DAC code the operating point sits at the balanced (not oscillating) state; a differential
* .ac current finds the tank's resonance f0 (Im Y = 0) and its net conductance G = Re Y there.
* G > 0: losses win; G < 0: the pairs' negative conductance wins and the tank oscillates.
*   rp_ohm_tK   1/G at code 0 (no tail current): the tank's whole loss, coil, trim switches,
*               varactors, bias resistors and the off pairs (Rp_eff of the architecture)
*   ith_ua_tK   tail current where G crosses zero, interpolated between codes
*   f0_mhz_tK   small-signal resonance at that code
* for trim codes 0 and 7, Vtune 0.9 V. The corner of interest is ss_hot.
.param code=0 trim=0 lcoil=47n
vdd vdd 0 {vdd}
ib vdd ibias 6u
vtune vtune 0 0.9
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
xvco tankp tankn tailv vtune vvar vdd 0 munco_vco
xref ibias vvar vdd 0 munco_vref
xtrim tankp tankn t2 t1 t0 vdd 0 munco_trim
xdac tail ibias d4 d3 d2 d1 d0 en vdd 0 munco_dac
vitail tailv tail 0
.include $ROOT/benches/coil.spice
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
iinj tankn tankp dc 0 ac 1
.control
let kt = 0
while kt < 2
  let tr = 7*kt
  alterparam trim = $&tr
  let gprev = 0
  let iprev = 0
  let ith = -1
  let fth = 0
  let c = 0
  while c < 32
    alterparam code = $&c
    reset
    op
    let it = i(vitail)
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
    let itail = $itl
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
