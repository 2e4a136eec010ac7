munco envdet_mm: the detector's env - rep at A = 150 mV under mismatch, and its trip amplitude
* Netlist: signoff's C-only extraction of the drawn munco_envdet (layout/munco_envdet.tcl), in
* which every finger is its own instance and draws its own mismatch (the sinks' two fingers each,
* the tap resistors' segments; the dummies too); the schematic until issue 12.
* munco_envdet on ideal antiphase sines at 433.92 MHz around the tank common mode
* vcmt, with the FSM's timing, as benches/envdet_curve.sp: rst high for one 200 ns clock cycle
* from t = 0 (the operating point is taken with rst high, so both holds start reset), six
* cycles of settling, the decision at t = 1.4 us. env - rep is the mean over the last five
* carrier periods before 1.4 us.
* One sample is one run, one instance, one draw (a run keeps its mismatch across alterparam and
* reset): the same instance runs at A = 150 mV and again at A = 165 mV, which gives this
* sample's local slope, and so its spread referred to the amplitude: the trip amplitude this
* sample's detector gives against the bench threshold vthr with an ideal comparator,
*   A_trip = 150 + (vthr - (env - rep)(150)) / slope   (mV)
* Figures:
*   env_rep_mv      env - rep at A = 150 mV (mV)
*   env_rep_mv_a165 env - rep at A = 165 mV (mV)
*   slope           (env_rep_mv_a165 - env_rep_mv)/15 mV, d(env - rep)/dA
*   atrip_mv        A_trip above (mV)
*   v_rep_mv        v(rep) at the decision, A = 150 mV (mV)
* vcmt is the tank common mode as the whole circuit holds it, calibrate's tank_cm_mv over the
* hold (`signoff sim` of calibrate at each corner on the schematic of commit 2a4fd5e, the PMOS
* pair body-biased): 1.28 V at tt (the default here), 0.89 V at ss_cold and 1.24 V at ss_hot
* (the rows at those corners set it).

* ---- Include ----
.include $ROOT/benches/vthr.spice

* ---- Parameters ----
.param vcmt=1.28 amp=0.150
.param fc=433.92meg
.csparam thr={vthr}

* ---- Sources ----
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 PWL(0 {vdd} 200n {vdd} 201n 0)
vtp tankp 0 SIN({vcmt} {amp/2} {fc} 0 0 0)
vtn tankn 0 SIN({vcmt} {amp/2} {fc} 0 0 180)

* ---- DUT ----
xd tankp tankn rst en env rep vdd 0 munco_envdet

* ---- Measure ----
* Step at most 200 ps (11.5 points a carrier period; it was 40 ps): in two mismatch samples at
* ss_cold, vcmt 0.89 V (this branch), env_rep_mv and env_rep_mv_a165 moved by at most 1 uV,
* atrip_mv by 0.002 mV, v_rep_mv not at all; 1.0-1.1 s of CPU a sample instead of 4.3-4.5 s
* (model/mismatch.py's detector decks found the same from 40 to 300 ps).
.control
save v(env) v(rep)
let t2 = 1.4e-6
let t1 = t2 - 5/433.92e6
* A = 150 mV
alterparam amp = 0.150
reset
tran 20p 1.4u 0 200p
let w = (v(env) - v(rep))*1e3
let wr = v(rep)*1e3
meas tran env_rep_mv avg w from=$&t1 to=$&t2
meas tran v_rep_mv avg wr from=$&t1 to=$&t2
set e150s = "$&env_rep_mv"
destroy all
setplot const
* A = 165 mV, the same instance and draw
alterparam amp = 0.165
reset
tran 20p 1.4u 0 200p
let w = (v(env) - v(rep))*1e3
meas tran env_rep_mv_a165 avg w from=$&t1 to=$&t2
set e165s = "$&env_rep_mv_a165"
destroy all
setplot const
let e150 = $e150s
let e165 = $e165s
let slope = (e165 - e150)/15
echo "slope = $&slope"
if slope > 0
  let atrip = 150 + (thr*1000 - e150)/slope
  echo "atrip_mv = $&atrip"
else
  echo "envdet_mm: env - rep does not rise from 150 to 165 mV, no trip amplitude"
end
.endc
.end
