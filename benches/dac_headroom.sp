munco dac_headroom: the tail DAC's delivered current under the oscillating VCO (review R8)
* munco_vco, munco_vref, munco_trim (code 3) and munco_dac wired as in munco_core, with a
* 0 V source in the tail; the bench coil and 100 fF loads; Vtune 0.9 V; 200 mV start. At
* codes 8, 16 and 31: the mean tail current over the last 100 ns of 600 ns against
* code * 6 uA (ratio_cN, 1 = ideal) and the mean tail voltage (vtail_mv_cN), which must stay
* above the DAC units' Vdsat (about 0.1 V) plus the switches' drop. Run at ss_cold, and at
* ss_cold with vdd = 1.5 V (the stretch supply).
.param code=8 trim=3 lcoil=47n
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
.ic v(tankp)=1.0 v(tankn)=0.8
.control
save v(tankp) v(tankn) v(tail) i(vitail)
foreach c 8 16 31
  alterparam code = $c
  reset
  tran 40p 600n 0 40p
  meas tran it avg i(vitail) from=500n to=600n
  meas tran vt avg v(tail) from=500n to=600n
  let vd = v(tankp) - v(tankn)
  meas tran amp max vd from=500n to=600n
  let ratio = it/($c*6u)
  let vtmv = vt*1000
  let ampmv = amp*1000
  echo "ratio_c$c = $&ratio"
  echo "vtail_mv_c$c = $&vtmv"
  echo "amp_mv_c$c = $&ampmv"
  destroy all
end
.endc
.end
