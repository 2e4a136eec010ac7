munco tune: carrier against trim code and Vtune, extracted-core row tune_reach
* munco_core with the bench coil and the two 100 fF loads; the DAC at code 20 (120 uA, well
* above the oscillation threshold at every corner, review R9) and a 200 mV differential start.
* Each trim code 0..7 at Vtune 0.3 V and 1.5 V: 250 ns to settle, then the carrier from 20
* settled periods. Carrier falls as the trim code rises and rises with Vtune.
*   reach_mhz = max over codes of min(f_hi - 433.92, 433.92 - f_lo)   (locked figure)
*   f_lo_tK, f_hi_tK: each code's carrier at Vtune 0.3 and 1.5 V (review R2)
*   overlap_min_mhz: least overlap of neighbouring codes' ranges, f_hi(k+1) - f_lo(k) (R2)
.param lcoil=47n code=20 trim=0 vt=0.3
.include $ROOT/analog/munco_core.spice
.include $ROOT/benches/coil.spice
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
vtune vtune 0 {vt}
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 {vdd}
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
* 200 mV differential start around the tank's common mode
.ic v(tankp)=1.0 v(tankn)=0.8
.control
save v(tankp) v(tankn)
let ftgt = 433.92
let flo = vector(8)
let fhi = vector(8)
let k = 0
while k < 8
  alterparam trim = $&k
  let j = 0
  while j < 2
    if j = 0
      alterparam vt = 0.3
    else
      alterparam vt = 1.5
    end
    reset
    tran 20p 310n 0
    let vd = v(tankp) - v(tankn)
    meas tran ta when vd=0 rise=1 from=250n
    meas tran tb when vd=0 rise=21 from=250n
    let fk = 20/(tb - ta)/1e6
    if j = 0
      let flo[k] = fk
    else
      let fhi[k] = fk
    end
    destroy tran1
    let j = j + 1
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
.endc
.end
