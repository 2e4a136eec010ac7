munco detcmp: detector and comparator together on an ideal tank sine (review R10)
* munco_envdet and munco_cmp as munco_tx wires them (env, rep into inp, inn; thn = v(rep),
* thp = v(rep) + vthr by E sources), driven by ideal sines at 433.92 MHz around the tank's
* common mode vcmt. One trial as the FSM runs it: det_rst high for the first 200 ns cycle,
* six cycles of settling, cmp_clk high in the eighth; q read after it. The amplitude A is
* bisected (8 halvings of 100-200 mV: 0.4 mV) for the trip amplitude, which the offset bench
* and the detector curve predict at 150 mV at tt with vthr from benches/vthr.spice (the
* threshold's one definition, review R15).
*   trip_amp_mv   the differential peak at which q turns to 1
*   kick_uv       the largest change of env - rep within 5 ns after cmp_clk rises, less its
*                 change over the 5 ns before (the comparator's kickback on the holds)
* vcmt is the tank common mode measured in the calibrate deck at tt (its figure tank_cm_mv:
* 1.28 V with the PMOS pair body-biased, `signoff sim` on the schematic of commit 2a4fd5e).
.include $ROOT/benches/vthr.spice
.param vcmt=1.28 amp=0.15
vdd vdd 0 {vdd}
vtp tankp 0 dc 0 sin({vcmt} {amp/2} 433.92e6 0 0 0)
vtn tankn 0 dc 0 sin({vcmt} {amp/2} 433.92e6 0 0 180)
vrst rst 0 PWL(0 0 10n 0 10.5n {vdd} 210n {vdd} 210.5n 0)
vck cclk 0 PWL(0 0 1410n 0 1410.5n {vdd} 1610n {vdd} 1610.5n 0)
ven en 0 {vdd}
xd tankp tankn rst en env rep vdd 0 munco_envdet
Ethn thn 0 rep 0 1
Ethp threp 0 rep 0 1
vthr thp threp {vthr}
xc env rep thp thn cclk en q vdd 0 munco_cmp
.control
save v(q) v(env) v(rep)
let lo = 0.10
let hi = 0.20
let ok = 1
* Step: the first seven runs at most 100 ps, the last at 25 ps. kick_uv comes from the last
* run and reads the carrier's ripple on env - rep, so it grows with the step (tt, this branch:
* 20.79 uV at 25 ps, 22.07 at 50, 25.11 at 100, 26.68 at 200 ps); trip_amp_mv was 156.836 mV
* at 25, 50, 100 and 200 ps alike. CPU 199 s with every run at 25 ps.
let nrun = 0
repeat 8
  let mid = (lo + hi)/2
  let nrun = nrun + 1
  alterparam amp = $&mid
  reset
  if nrun < 8
    tran 100p 1450n 0 100p
  else
    tran 25p 1450n 0 25p
  end
  let qe = v(q)[length(v(q))-1]
  let dd = v(env) - v(rep)
  meas tran d1 find dd at=1405n
  meas tran d0 find dd at=1410n
  meas tran dmax max dd from=1410n to=1415n
  meas tran dmin min dd from=1410n to=1415n
  set qes = "$&qe"
  let k1 = dmax - d0
  let k2 = d0 - dmin
  if k2 > k1
    let k1 = k2
  end
  let k0 = d0 - d1
  if k0 < 0
    let k0 = -k0
  end
  let kk = (k1 - k0)*1e6
  set kks = "$&kk"
  destroy all
  setplot const
  if $qes > 0.9
    let hi = mid
  else
    let lo = mid
  end
  let kick = $kks
end
let trip = 1000*(lo + hi)/2
echo "trip_amp_mv = $&trip"
echo "kick_uv = $&kick"
.endc
.end
