munco dac_headroom: the tail DAC's delivered current under the oscillating VCO (review R8, R17)
* Source of every figure: munco_core measured through its ports alone, no inner node. signoff
* simulates the core's schematic (analog/munco_core.spice and the blocks it names) until
* signoff/munco.toml gives munco_core a layout, and the extracted core from then on.
*
* Method (review R17): a 0 V source vicore feeds the core's vdd port; the 6 uA bias hangs on
* the vdd node ahead of it, as on chip, so it is not in i(vicore). In one run (one sample) the
* deck runs code 0 and then codes 8, 16 and 31, each with en high, the oscillating VCO (bench
* coil, 100 fF loads, trim 3, Vtune 0.9 V, 200 mV start, 600 ns) and the mean of i(vicore) over
* the last 100 ns. The difference i(vicore, code c) - i(vicore, code 0) holds:
*   - the DAC's delivered tail current at code c: it enters at vdd through the PMOS pair and
*     leaves through the NMOS pair, the tail and the DAC's branches (code 0: every branch off);
*   - not munco_vref's branches (vm's 0.35 uA twice, vch's 1.2 uA sink, vnw's 1 uA mirror):
*     mirrored from ibias, the same at every code, they cancel;
*   - not the DAC's reference (ibias, from the bench source), nor the gate drive of the
*     switches (d4..d0, en, t2..t0, from their own sources);
*   - charge that still moves in the window, the only part that is not tail current: the
*     tank's common mode settles from the 0.9 V start (the varactors' channels follow it
*     through their 30 kOhm bias against the coupling MIM, about 0.5 us), and at code 0 the off pairs
*     still charge the tank towards vdd; that charge reaches vss through the loads and
*     junctions, not through the tail. On the schematic at ss_cold it left the difference 0.10,
*     0.19 and 0.36 uA below the tail current read through a 0 V source inside the core at
*     codes 8, 16 and 31 (ratios 0.002 lower), and 0.12, 0.07 and 0.13 uA below in a 1200 ns
*     variant of both decks (mean over 1100-1200 ns) (signoff sim, ss_cold, commit 490b02a). A
*     one-off deck with each block on its own supply (same corner and commit, munco_vref's loop
*     of issue 11) showed the path: from code 0 to code 8 munco_vref's current rose 0.83 uA,
*     which flowed through vvar into the varactor gates and the tank, and the VCO's supply
*     current fell 0.82 uA short of the tail current; the core's whole vdd current counts both.
* Figures at codes N = 8, 16, 31:
*   ratio_cN     (i(vicore, N) - i(vicore, 0)) / (N x 6 uA), 1 = ideal (own rows dac_ratio_cN)
*   itail_ua_cN  that difference in uA
*   amp_mv_cN    peak of v(tankp) - v(tankn) over the last 100 ns
*   idd0_ua      the core's vdd current at code 0 (munco_vref and leakage)
* On the schematic these ratios came within 0.004 of the tail current read through a 0 V source
* inside the core (this deck before review R17), at ss_cold on 1.62 V and on 1.5 V.
* The tail node is inside the core and the drawn core has no probe on it, so this deck gives no
* tail voltage (the schematic deck before review R17 printed vtail_mv_cN).
* Run at ss_cold (own rows), and at ss_cold with vdd = 1.5 V (the stretch supply).

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param code=0 trim=3 lcoil=47n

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

* ---- DUT: munco_core, the bench coil and the 100 fF loads ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vddc 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
* 200 mV differential start around the tank's common mode
.ic v(tankp)=1.0 v(tankn)=0.8

* ---- Measure ----
.control
save v(tankp) v(tankn) i(vicore)
set i0s = ""
foreach c 0 8 16 31
  alterparam code = $c
  reset
  tran 40p 600n 0 40p
  meas tran icore avg i(vicore) from=500n to=600n
  let vd = v(tankp) - v(tankn)
  meas tran amp max vd from=500n to=600n
  if $c = 0
    set i0s = "$&icore"
    let idd0 = icore*1e6
    echo "idd0_ua = $&idd0"
  else
    let itail = icore - $i0s
    let ratio = itail/($c*6u)
    let itua = itail*1e6
    let ampmv = amp*1000
    echo "ratio_c$c = $&ratio"
    echo "itail_ua_c$c = $&itua"
    echo "amp_mv_c$c = $&ampmv"
  end
  destroy all
end
.endc
.end
