munco tank_noise: the tank's noise current at the carrier (.noise), calibrate's noise sizing, phase noise
* Source of every figure: munco_core measured through its ports alone (the extracted core once
* signoff/munco.toml gives munco_core a layout), but for the varactors' bias term, which senses
* two inner nets; with the bench coil and the 100 fF loads; trim 3, Vtune 0.9 V, en high, as in
* calibrate. No detector or comparator on the tank (the figures of noise_sizing were fitted so).
*
* Probe: one 0 V source vsc across the tank (tankp to tankn, through 0.1 mOhm that the
* transients raise to 1 TOhm), with the coil still in parallel, so
* its series loss counts. In .ac it carries ac 1: the tank's differential admittance is
* Y = -i(vsc), the resonance f0 is where Im Y = 0 and the tank's net conductance is G = Re Y there.
* In .noise it is a differential short: a noiseless CCVS (hsc, 1 V/A) senses its current, and
* .noise of v(isc) is the one-sided short-circuit noise current density S_i (A^2/Hz) across the
* tank, the Norton source that a parallel noise current across tankp-tankn stands for. The
* solver is Sparse (KLU breaks .noise: the toolchain notes, ngspice).
* Two states, each at its own f0:
*   code 0 (tail off): rp_ohm = 1/G, the tank's parallel loss; in_tank_pa = sqrt(S_i) in pA/rtHz;
*     excess_off = S_i / (4kT/Rp), about 1 for a passive tank in equilibrium (Nyquist): the check
*     that every loss in the tank makes its noise.
*   code 12 (the pairs biased, balanced, not oscillating): in_code12_pa; excess_code12 =
*     S_i / (4kT/Rp), the pairs' channel noise on top of the loss; g_code12_us = Re Y (negative:
*     the pairs' negative conductance wins); gn_code12_us = S_i/(4kT), the figure that
*     benches/tank_noise.spice fits.
*   c_tank_pf = 1/((2 pi f0)^2 L) at code 12: the whole differential capacitance across the coil
*     (core, loads and the coil's own 0.319 pF).
* Calibrate's sizing (row noise_sizing): in_ratio = S_src(f0) / S_i(code 12), where S_src is the
* density of calibrate's and fsk's source munco_tank_noise (benches/tank_noise.spice) at this
* run's own carrier f0 (code 12): 4 k T gn_tank sinc^2(f0 Ts) / sinc^2(f_noise Ts), its
* zero-order hold's slope between the nominal carrier f_noise and f0 included; T this run's.
*
* Phase noise, an estimate from this linear .noise, not a measurement and not a transient noise
* run. Oscillating, the tank's net conductance is zero (the pairs cancel the loss on average), so
* near the carrier Y(f0 + df) = j 2 C (2 pi df) and S_i across it gives a voltage density
* S_v = S_i / (16 pi^2 C^2 df^2). Half of S_v is phase noise (the other half, amplitude noise, the
* pairs' limiting removes); against the carrier's A^2/2 (A the differential peak amplitude):
*   L(df) = (S_v/2) / (A^2/2) = S_i / (16 pi^2 C^2 A^2 df^2)
* (Leeson's and Lee and Hajimiri's parallel-tank result with the noise factor folded into S_i).
* S_i is the balanced code-12 state's: the noise of the switching pairs (cyclostationary) and their
* 1/f noise's up-conversion are not in it, so L(df) is a floor, not a prediction of a
* measurement. Figures pn_100k_dbc, pn_600k_dbc, pn_1m_dbc (dBc/Hz) at A = amp, default 0.26 V,
* about the calibrated hold amplitude (calibrate in the CI check of commit 6b55582: least and
* greatest cycle peaks 247-284 mV over the four corners).
*
* The varactors' bias term (review R28, R35, R42). The varactors' gates sit on vtune and their
* channels (cp, cn) hang on vch through 30 kOhm each and on the tank through the coupling MIMs;
* the capacitance follows v(vtune) - v(channel), so noise on the channels' common mode moves the
* carrier as Vtune does (each side's own noise moves it by half): frequency noise K vn, K the
* large-signal |KVCO| at 0.9 V.
*   vn: .noise of v(gcm), a noiseless E source v(vtune) - 0.5*(v(cp) + v(cn)) on the core's inner
*     nets, at code 12 (the balanced operating point), from 1 kHz to 1 MHz (10 points a decade):
*     vn_1k_nv, vn_10k_nv, vn_100k_nv, vn_1m_nv, and vn_600k_nv from its own sweep (nV/rtHz),
*     with the data source's 10 kOhm made noiseless (alter rvt noisy=0): the bias's own term;
*     vsrc_100k_nv: the source's share at 100 kHz, sqrt(total^2 - bias^2), the total from the
*     same .noise with the 10 kOhm noisy; vch_v: the channels' operating level.
*   K: kvco_mhz_v = |f(0.95 V) - f(0.85 V)|/0.1 V, code 12, from two oscillating transients
*     (4.05 us each, from the operating point, started by a 10 mV differential kick; the probe
*     opened; benches/push.sp's header: the carrier settles within about 2 kHz by 3 us); the
*     carrier from rising zero crossings of v(tankp) - v(tankn) over whole periods in 3.5-4.0 us
*     (f_tr_mhz_v085, f_tr_mhz_v095), and fwin_khz_v085/_v095: that window's carrier less the
*     one in 2.5-3.0 us (how far the carrier still moves); amp_tr_mv_v085/_v095.
*   L_bias(df) = (K vn)^2 / (2 df^2)  (narrow-band FM: a one-sided frequency-noise density
*     S_f = K^2 vn^2 gives L = S_f / (2 df^2)): pn_gate_100k_dbc, pn_gate_600k_dbc,
*     pn_gate_1m_dbc (the names kept from the gate-biased varactors: the bias's term);
*     pn_src_100k_dbc: the 10 kOhm source's term; fm_sens_100k_dbc: L at 100 kHz for 1 nV/rtHz
*     on Vtune (the datasheet's FM sensitivity); pn_total_*: the power sum of the tank's, the
*     bias's and (at 100 kHz) the source's terms (at 600 kHz and 1 MHz the source's term is taken
*     white, scaled from 100 kHz); gate_margin_100k_db = pn_100k_dbc - pn_gate_100k_dbc (own
*     row: at least 6 dB, R28, R42).
* The tank's figures above are taken first, unchanged by this part.
*
* The poly resistors' noise (the toolchain notes: check that poly resistors make noise): one
* sky130_fd_pr__res_high_po_0p35 of l = 100 um (the former gate bias's size), between an ac 1
* source and a 0 V source, alone in the deck: res_noise_ratio = its .noise current density over
* 4kT/R, R from the same .ac; about 1 when the model's resistors make noise, 0 when they do not.
* res_r_kohm is its R.

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/tank_noise.spice

* ---- Parameters ----
.param code=0 trim=3 lcoil=47n amp=0.26 vt=0.9 kick=0 rsc=100u
.csparam amp_v={amp}
.csparam lcoil_h={lcoil}
.csparam gn_s={gn_tank}
.csparam ts_nz={ts_noise}
.csparam sinc_nz={sinc_noise}
* KLU breaks .noise: Sparse, whatever the default
.options sparse

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 {vt}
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
* this run's temperature in kelvin, for 4kT
btk tkel 0 v = temper + 273.15

* ---- DUT: munco_core, the bench coil and the 100 fF loads ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xl tankp tankn munco_coil lcoil={lcoil}
cl1 tankp 0 100f
cl2 tankn 0 100f
* the probe: 0 V across the tank (ac 1 for the admittance), its current sensed by a noiseless CCVS
vsc tankp tsc dc 0 ac 1
* in series with the probe, noiseless: 0.1 mOhm for .ac and .noise (against the tank's 2.5 kOhm
* at resonance: 4e-8 of Y; every figure before the bias term printed as without it at tt,
* extracted core; 1 uOhm moved f0_off_mhz by 29 kHz, the solver's rounding), 1 TOhm to open the
* probe for the oscillating transients
rsc tsc tankn {rsc} noisy=0
hsc isc 0 vsc 1
* the poly resistor alone: 100 um of res_high_po_0p35, its current sensed the same way
vrr ra 0 dc 0 ac 1
xrr ra rb 0 sky130_fd_pr__res_high_po_0p35 l=100
vrs rb 0 0
hrs ires 0 vrs 1
* the varactors' control voltage: a noiseless E source v(vtune) - 0.5*(v(cp) + v(cn)) on the
* core's inner nets, the channel nets named twice: as in the schematic (xc.xvco.cp, xc.xvco.cn)
* and as labelled in the drawn core (xc.cp, xc.cn in build/core/ext/munco_core.spice). Only one
* pair exists in a run; the other two nodes hang on noiseless 1e15 Ohm ties to 0 V, and the
* Measure section refuses a channel level under 0.1 V (a probe that found no net).
egcm gcm 0 poly(5) vtune 0 xc.xvco.cp 0 xc.xvco.cn 0 xc.cp 0 xc.cn 0
+ 0 1 -0.5 -0.5 -0.5 -0.5
echm chm 0 poly(4) xc.xvco.cp 0 xc.xvco.cn 0 xc.cp 0 xc.cn 0
+ 0 0.5 0.5 0.5 0.5
rtie1 xc.xvco.cp 0 1e15 noisy=0
rtie2 xc.xvco.cn 0 1e15 noisy=0
rtie3 xc.cp 0 1e15 noisy=0
rtie4 xc.cn 0 1e15 noisy=0
* the oscillating transients' start: a 10 mV differential kick (28.6 fC into about 2.86 pF)
ikick tankn tankp PULSE(0 {kick} 1n 0.1n 0.1n 0.9n 1)

* ---- Measure ----
.control
let kb = 1.380649e-23
let pi = 3.14159265358979
op
let tk = v(tkel)
set tks = "$&tk"
destroy all
setplot const
let tk = $tks
let kc = 0
while kc < 2
  let cc = 12*kc
  alterparam code = $&cc
  reset
  ac lin 401 330e6 530e6
  let yac = -i(vsc)
  let yim = imag(yac)
  let yre = real(yac)
  let rac = real(1/i(vrs))
  meas ac fm when yim=0
  meas ac gm find yre at=fm
  meas ac rm find rac at=fm
  set f0s = "$&fm"
  set g0s = "$&gm"
  set rrs = "$&rm"
  destroy all
  setplot const
  let fc = $f0s
  let fa = fc*0.9999
  let fb = fc*1.0001
  noise v(isc) vsc lin 3 $&fa $&fb
  setplot noise1
  let sn = onoise_spectrum[1]^2
  set sis = "$&sn"
  destroy all
  setplot const
  if kc = 0
    let f0_off = $f0s
    let g_off = $g0s
    let si_off = $sis
    let rres = $rrs
    noise v(ires) vrr lin 3 $&fa $&fb
    setplot noise1
    let snr = onoise_spectrum[1]^2
    set srs = "$&snr"
    destroy all
    setplot const
    let si_res = $srs
  else
    let f0_12 = $f0s
    let g_12 = $g0s
    let si_12 = $sis
  end
  let kc = kc + 1
end
let rp_ohm = 1/g_off
let s4kt = 4*kb*tk
let in_tank_pa = sqrt(si_off)*1e12
let in_code12_pa = sqrt(si_12)*1e12
let excess_off = si_off/(s4kt/rp_ohm)
let excess_code12 = si_12/(s4kt/rp_ohm)
let excess_code12_db = 10*log10(excess_code12)
let g_code12_us = g_12*1e6
let gn_code12_us = si_12/s4kt*1e6
let f0_off_mhz = f0_off/1e6
let f0_code12_mhz = f0_12/1e6
let w0 = 2*pi*f0_12
let ctank = 1/(w0*w0*lcoil_h)
let c_tank_pf = ctank*1e12
let res_r_kohm = rres/1e3
let res_noise_ratio = si_res/(s4kt/rres)
let x0 = pi*f0_12*ts_nz
let sinc0 = sin(x0)/x0
let si_file = s4kt*gn_s*(sinc0/sinc_nz)^2
let in_ratio = si_file/si_12
let gn_file_us = gn_s*1e6
let temp_k = tk
echo "temp_k = $&temp_k"
echo "rp_ohm = $&rp_ohm"
echo "f0_off_mhz = $&f0_off_mhz"
echo "in_tank_pa = $&in_tank_pa"
echo "excess_off = $&excess_off"
echo "f0_code12_mhz = $&f0_code12_mhz"
echo "g_code12_us = $&g_code12_us"
echo "in_code12_pa = $&in_code12_pa"
echo "excess_code12 = $&excess_code12"
echo "excess_code12_db = $&excess_code12_db"
echo "gn_code12_us = $&gn_code12_us"
echo "c_tank_pf = $&c_tank_pf"
echo "res_r_kohm = $&res_r_kohm"
echo "res_noise_ratio = $&res_noise_ratio"
echo "gn_file_us = $&gn_file_us"
echo "in_ratio = $&in_ratio"
* ---- phase noise (estimate): L(df) = S_i / (16 pi^2 C^2 A^2 df^2) ----
let amp_mv = amp_v*1e3
echo "amp_mv = $&amp_mv"
let den = 16*pi*pi*ctank*ctank*amp_v*amp_v
let df = 100e3
let pn_100k_dbc = 10*log10(si_12/(den*df*df))
let df = 600e3
let pn_600k_dbc = 10*log10(si_12/(den*df*df))
let df = 1e6
let pn_1m_dbc = 10*log10(si_12/(den*df*df))
echo "pn_100k_dbc = $&pn_100k_dbc"
echo "pn_600k_dbc = $&pn_600k_dbc"
echo "pn_1m_dbc = $&pn_1m_dbc"
* ---- the varactors' bias term (review R28, R42): L_bias(df) = (K vn)^2 / (2 df^2) ----
* still at code 12 (the loop's last state)
let vgm = 0
op
let vg = v(chm)
set vgs = "$&vg"
destroy all
setplot const
let vgm = $vgs
echo "vch_v = $&vgm"
if vgm < 0.1
  echo "tank_noise: no varactor channel net found (channel level $&vgm V), so no bias figure"
  quit 1
end
* the total at 100 kHz with the data source's 10 kOhm noisy, then the bias alone
let fa = 99.99e3
let fb = 100.01e3
noise v(gcm) vsc lin 3 $&fa $&fb
setplot noise1
let vnt = onoise_spectrum[1]
set vnts = "$&vnt"
destroy all
setplot const
let vnt_100k_nv = $vnts*1e9
alter rvt noisy=0
noise v(gcm) vsc dec 10 1e3 1e6
setplot noise1
let vn1 = onoise_spectrum[0]
let vn2 = onoise_spectrum[10]
let vn3 = onoise_spectrum[20]
let vn4 = onoise_spectrum[30]
set vns1 = "$&vn1"
set vns2 = "$&vn2"
set vns3 = "$&vn3"
set vns4 = "$&vn4"
destroy all
setplot const
let vn_1k_nv = $vns1*1e9
let vn_10k_nv = $vns2*1e9
let vn_100k_nv = $vns3*1e9
let vn_1m_nv = $vns4*1e9
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_10k_nv = $&vn_10k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1m_nv = $&vn_1m_nv"
let vsrc_100k_nv = sqrt(abs(vnt_100k_nv^2 - vn_100k_nv^2))
echo "vtot_100k_nv = $&vnt_100k_nv"
echo "vsrc_100k_nv = $&vsrc_100k_nv"
let fa = 599.9e3
let fb = 600.1e3
noise v(gcm) vsc lin 3 $&fa $&fb
setplot noise1
let vn6 = onoise_spectrum[1]
set vns = "$&vn6"
destroy all
setplot const
let vn_600k_nv = $vns*1e9
echo "vn_600k_nv = $&vn_600k_nv"
* the large-signal KVCO at code 12: oscillating transients at Vtune 0.85 and 0.95 V from the
* operating point and the kick, 4.05 us; the carrier from rising zero crossings of
* v(tankp) - v(tankn) over whole periods (interpolated crossings) in 2.5-3.0 us and 3.5-4.0 us
* step hs as calibrate's, 63.4 ps; the carrier corrected for the trapezoidal rule's frequency
* warping at that step (an LC resonance at f runs at f' = atan(pi f h)/(pi h), so
* f = tan(pi f' h)/(pi h)). Against issue 11's 31.7 ps: both carriers 8 kHz lower, kvco_mhz_v
* 59.25 at both, at half the CPU (65 s against 123 s a run; tt, extracted core, design note 55)
let hs = 63.4e-12
let pih = 3.14159265358979*hs
let ftr = vector(2)
set tags = ( _v085 _v095 )
let kv = 0
foreach tag $tags
  let vtv = 0.85 + 0.1*kv
  alterparam vt = $&vtv
  alterparam kick = 28.6u
  alterparam rsc = 1e12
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
    if c1 > 0
      if c2 > c1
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
      echo "tank_noise: no carrier in the window at $&ta s, Vtune$tag, so no KVCO"
      quit 1
    end
    if c1 < 0
      echo "tank_noise: no carrier in the window at $&ta s, Vtune$tag, so no KVCO"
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
  let ftr[kv] = $fas
  let kv = kv + 1
end
let kvco_mhz_v = abs(ftr[1] - ftr[0])/0.1
echo "kvco_mhz_v = $&kvco_mhz_v"
* the bias's and the source's terms and the sum with the tank's, in dBc/Hz;
* gate_margin_100k_db = tank - bias
let kz = kvco_mhz_v*1e6
let df = 100e3
let pn_gate_100k_dbc = 10*log10((kz*vn_100k_nv*1e-9)^2/(2*df*df))
let pn_src_100k_dbc = 10*log10((kz*vsrc_100k_nv*1e-9)^2/(2*df*df) + 1e-30)
let fm_sens_100k_dbc = 10*log10((kz*1e-9)^2/(2*df*df))
let df = 600e3
let pn_gate_600k_dbc = 10*log10((kz*vn_600k_nv*1e-9)^2/(2*df*df))
let pn_src_600k_dbc = pn_src_100k_dbc - 20*log10(6)
let df = 1e6
let pn_gate_1m_dbc = 10*log10((kz*vn_1m_nv*1e-9)^2/(2*df*df))
let pn_src_1m_dbc = pn_src_100k_dbc - 20
let pn_total_100k_dbc = 10*log10(10^(pn_100k_dbc/10) + 10^(pn_gate_100k_dbc/10) + 10^(pn_src_100k_dbc/10))
let pn_total_600k_dbc = 10*log10(10^(pn_600k_dbc/10) + 10^(pn_gate_600k_dbc/10) + 10^(pn_src_600k_dbc/10))
let pn_total_1m_dbc = 10*log10(10^(pn_1m_dbc/10) + 10^(pn_gate_1m_dbc/10) + 10^(pn_src_1m_dbc/10))
echo "pn_src_100k_dbc = $&pn_src_100k_dbc"
echo "fm_sens_100k_dbc = $&fm_sens_100k_dbc"
let gate_margin_100k_db = pn_100k_dbc - pn_gate_100k_dbc
echo "pn_gate_100k_dbc = $&pn_gate_100k_dbc"
echo "pn_gate_600k_dbc = $&pn_gate_600k_dbc"
echo "pn_gate_1m_dbc = $&pn_gate_1m_dbc"
echo "pn_total_100k_dbc = $&pn_total_100k_dbc"
echo "pn_total_600k_dbc = $&pn_total_600k_dbc"
echo "pn_total_1m_dbc = $&pn_total_1m_dbc"
echo "gate_margin_100k_db = $&gate_margin_100k_db"
.endc
.end
