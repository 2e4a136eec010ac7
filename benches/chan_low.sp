munco chan_low: the varactor channels' lowest point through enable and a data edge (review R45)
* Meant for ss_hot on 1.98 V (the row's corner: 125 C, where the channels' junctions to the
* substrate leak most, and the high supply with the largest swing). munco_core with the
* envelope detector on the tank, off as after done (it loads the tank as in the transmit
* state), the bench coil and the two 100 fF loads; trim 3.
* Amplitude: the largest that the calibration leaves here, with room: the DAC at code 18, two
* codes above calibrate's final code at ss_hot on 1.98 V (16, 259.9-267.2 mV in the hold; one
* calibrate run of this commit's extracted core, design note 62), amp_mv prints the swing. The
* first cut took code 31, the DAC's end (770 mV, over the locked 600 mV ceiling of the hold),
* and read -0.534 V: no calibration leaves that swing.
* What was run (signoff sim at ss_hot on 1.98 V, schematic core with the nfet_01v8 varactors):
* this deck at code 31 (29-43 CPU-seconds, two runs), and a copy with tdat = 1.2 us and
* tend = 1.5 us at other codes. Code (amp_mv): chan_min_en_v, chan_min_data_v
*   14 (307 mV): -0.038, +0.143 V     16 (382 mV): -0.097, +0.107 V
*   20 (515 mV): -0.232, +0.044 V     22 (571 mV): -0.301, +0.015 V
*   24 (622 mV): -0.366, -0.010 V     31 (770 mV): -0.534, -0.068 V
* At every code the enable event sets the lowest point: en low leaves the tank's common mode near
* vdd (1.97 V at code 14), and the tail pulls it to about 1.53 V within 10 ns at code 14, faster
* than the 30 kOhm bias resistors can follow; the channels sink to about 0 V before the swing
* builds, and vch itself sags (0.40 to 0.23 V) while XMR sources both channels' current. The
* swing alone, settled, leaves the channels at +0.03 V (code 31) to +0.20 V (code 14).
* Vtune through the data source's 10 kOhm (review R38), as in benches/steps.sp.
* Timeline, from the operating point with en low (tail off, the n-well bias released):
*   ten = 0.1 us    en rises (a 1 ns edge, fsk's), push's 10 mV differential kick 0.7 ns after
*                   the edge: the VCO starts; the tank's common mode falls from its idle level to
*                   vdd - Vsg_p and pulls both channels down through the coupling MIMs, which
*                   then recover through the 30 kOhm bias resistors to vch
*   tdat = 2.0 us   the data edge, Vtune 1.5 -> 0.3 V at the source in 100 ns (a data source's
*                   edge, review R45): the gates fall and pull the channels down through the
*                   varactors' own capacitance while they are inverted
*   tend = 3.0 us
* Vtune stands at 1.5 V until the data edge, so that the edge starts with the channels inverted,
* at the varactors' largest gate-channel capacitance (the only data edge run here).
* Figures:
*   chan_min_v       the lowest of v(cp) and v(cn) over the whole run (own row: above -0.3 V)
*   chan_min_en_v    the lowest over 0 to tdat (the enable event and the swing after it)
*   chan_min_data_v  the lowest over tdat to tend (the data edge and the swing after it)
*   chan_swing_min_v the lowest over the 0.3 us before tdat (the swing alone, settled)
*   chan_min_event   1 if the enable event set chan_min_v, 2 if the data edge did (printed in
*                    words as well)
*   amp_mv           the peak of v(tankp) - v(tankn) over the 0.3 us before tdat
*   vch_mv           the channel bias over the 0.3 us before tdat
* If the tank does not oscillate (amp_mv under 50 mV) the deck says so and stops (quit 1).

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_envdet.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
* hs: calibrate's, fsk's, push's and steps' step, 63.4 ps (a cycle's lowest point sampled at
* about 35 points a period lies within 0.4% of the swing of the true one)
.param code=18 trim=3 hs=63.4p
.param ten=0.1u tdat=2u tend=3u
.csparam hs={hs}
.csparam tdat={tdat}
.csparam tend={tend}

* ---- Sources ----
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip
ib vdd ibias 6u
* the data source: 1.5 V, then 0.3 V after a 100 ns edge at tdat, through 10 kOhm
vtune vts 0 PWL(0 1.5 {tdat} 1.5 {tdat+100n} 0.3)
rvt vts vtune 10k
vd4 d4 0 {vdd*floor(code/16)}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vt2 t2 0 {vdd*floor(trim/4)}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
ven en 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})
* the start: 28.6 uA for 1 ns across the tank 0.7 ns after en's edge, 10 mV differential (push's)
ikick tankn tankp PULSE(0 28.6u {ten+1.7n} 0.1n 0.1n 0.9n 1)

* ---- DUT: munco_core, the detector off, the bench coil and the 100 fF loads ----
xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd 0 munco_core
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f

* ---- Measure ----
.control
* the channel nodes and the channel bias as the drawn core's labels name them in its extracted
* netlist (layout/munco_core.tcl: cp, cn, vch); on the schematic they are xc.xvco.cp,
* xc.xvco.cn and xc.vch: change these three lines only
set chp = xc.cp
set chn = xc.cn
set vchn = xc.vch
save v(tankp) v(tankn) v($chp) v($chn) v($vchn)
let h = hs
let te = tend
tran $&h $&te 0 $&h
let vd = v(tankp) - v(tankn)
let vcp = v($chp)
let vcn = v($chn)
let vchv = v($vchn)
let td = tdat
let ts = tdat - 0.3u
meas tran apk max vd from=$&ts to=$&td
let amp_mv = apk*1000
if amp_mv < 50
  echo "chan_low: the tank is not oscillating before the data edge (peak $&amp_mv mV), so no figure"
  quit 1
end
meas tran vchm avg vchv from=$&ts to=$&td
let vch_mv = vchm*1000
meas tran pen min vcp from=0 to=$&td
meas tran nen min vcn from=0 to=$&td
meas tran pdat min vcp from=$&td to=$&te
meas tran ndat min vcn from=$&td to=$&te
meas tran psw min vcp from=$&ts to=$&td
meas tran nsw min vcn from=$&ts to=$&td
let chan_min_en_v = pen
if nen < pen
  let chan_min_en_v = nen
end
let chan_min_data_v = pdat
if ndat < pdat
  let chan_min_data_v = ndat
end
let chan_swing_min_v = psw
if nsw < psw
  let chan_swing_min_v = nsw
end
let chan_min_v = chan_min_en_v
let chan_min_event = 1
if chan_min_data_v < chan_min_en_v
  let chan_min_v = chan_min_data_v
  let chan_min_event = 2
end
echo "amp_mv = $&amp_mv"
echo "vch_mv = $&vch_mv"
echo "chan_swing_min_v = $&chan_swing_min_v"
echo "chan_min_en_v = $&chan_min_en_v"
echo "chan_min_data_v = $&chan_min_data_v"
echo "chan_min_v = $&chan_min_v"
echo "chan_min_event = $&chan_min_event"
if chan_min_event = 1
  echo "chan_low: the lowest point was set by the enable event (0 to tdat)"
else
  echo "chan_low: the lowest point was set by the data edge (tdat to tend)"
end
.endc
.end
