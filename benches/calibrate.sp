munco calibrate: the whole transmitter calibrating, then holding, then restarting
* Needs `make cosim` (the FSM's d_cosim library). munco_tx with the bench coil and the two
* 100 fF loads; trim code 3 and Vtune 0.9 V (the carrier's middle at tt).
* Time step: at most 63.4 ps (about 36 points a carrier period), a value that no 1 ns XSPICE
* bridge delay divides: at exactly 40 ps an analog time point fell within 1e-22 s of a bridge
* event and ngspice stopped (timestep too small). Against 31.7 ps (tt, this branch, both with
* the zero-crossing windows below): the same code and cycles, amp_min_mv -0.26%, amp_max_mv
* -0.23%, startup_ns +0.23 ns, power_uw +0.01%, half the CPU (133 s against 262-272 s);
* 79.3 ps moved amp_min_mv and amp_done_m400_mv by -0.5% for 13% less.
* Timeline: clock 5 MHz (rising edges at k*200 ns); rst_n rises at 0.5 us, a falling clock
* edge (review R6: it rises during the clock's 500-501 ns fall); en is high from the start;
* calibration; done rises 43 edges after rst_n (at 9.0 us); en falls at 10.55 us (so the 1 us
* hold after done fits for any count up to 45) and rises at 11.05 us with a 40 uV
* differential kick; 0.7 us more (start-up takes 94-122 ns; its reference is the last 200 ns:
* 1.5 us more gave the same startup_ns at tt, 110.97 ns). en's edges sit 50 ns off the
* clock's so that no two breakpoints coincide.
* Noise: the seeded tank noise munco_tank_noise of benches/tank_noise.spice across the tank
* (a zero-order-hold current of step 0.9968 ns whose density at the carrier is the tank's
* short-circuit noise from .noise, S_i = 4 k T gn_tank at this run's temperature; row noise_sizing
* holds it within 1.5 dB of .noise at every corner), so that a trial below threshold decays to the
* physical floor and the next trial grows from there. Its step was 0.0997 ns until issue 16:
* every step is a breakpoint, and at that step they tripled the time points (review R32; the
* comparison of the two at tt is design note 54).
* No .ic: the run starts from the operating point (rst_n low, the tail off); the noise starts
* the first trial (review R25: no bench pins the tank's common mode).
* Threshold: thn = v(rep), thp = v(rep) + vthr (review R3); vthr comes from benches/vthr.spice,
* the threshold's one definition (review R15).
* Figures (locked): cycles (only if fail never rose and done rose), amp_min_mv and amp_max_mv
* (least and greatest cycle peak of v(tankp) - v(tankn) over the 1 us after done; a cycle runs
* from one rising zero crossing to the next, so each peak sits mid-window: windows one mean
* period long drift off the carrier, which slides after done, and at 63.4 ps a peak split
* between two windows read amp_min_mv 1.1% low at tt), power_uw (vdd source's own power over
* that hold, the 6 uA bias included), startup_ns (en to the first peak >= 90% of the mean
* cycle peak of the last 200 ns, windows as above; printed only if the tank was below 1 mV at
* the end of the enable-low window, review R12).
* Own figures: final_code; amp_done_m400_mv, amp_done_p200_mv: cycle peaks 400 ns before and
* 200 ns after done (review R5); tank_off_uv: the tank at the end of the enable-low window.
* tank_cm_mv: the tank's mean common mode over the hold; rep_mv: v(rep) at the last decision.
* Writes calibrate.raw (vd, code, done, en) in its run folder for scripts/plot_calibrate.py.
.include $ROOT/benches/vthr.spice
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_tx.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/tank_noise.spice
vdd vdd 0 {vdd}
* 6 uA bias from the vdd node, as on chip (review R12: counted once, in vdd's power)
ib vdd ibias 6u
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 0.9
rvt vts vtune 10k
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
vrst rst_n 0 PWL(0 0 500.3n 0 501.3n {vdd})
ven en 0 PWL(0 {vdd} 10.55u {vdd} 10.551u 0 11.05u 0 11.051u {vdd})
Ethn thn 0 rep 0 1
Ethp threp 0 rep 0 1
vthr thp threp {vthr}
xtx vdd 0 tankp tankn vtune ibias clk rst_n en t2 t1 t0 thp thn rep done fail munco_tx
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f
* tank noise (benches/tank_noise.spice), and the 40 uV kick when en rises after the
* enable-low window (Q = 2.86 pF * 40 uV in 1 ns)
xnoise tankn tankp munco_tank_noise
ikick tankn tankp PULSE(0 0.115u 11.051u 0.1n 0.1n 0.9n 1)
.control
save v(rep) v(tankp) v(tankn) v(done) v(fail) v(en) v(clk) v(rst_n) v(vdd) i(vdd) v(xtx.d4) v(xtx.d3) v(xtx.d2) v(xtx.d1) v(xtx.d0)
tran 63.4p 11.75u 0 63.4p
let vd = v(tankp) - v(tankn)
let vh = mean(v(vdd))/2
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_clk0 when v(clk)=$&vh rise=1
meas tran vfail_max max v(fail)
meas tran t_done when v(done)=$&vh rise=1
let tdone = t_done
let tend = t_done + 1u
let cycles = floor((t_done - t_clk0)/200n) - floor((t_rst - t_clk0)/200n)
if vfail_max < vh
  echo "cycles = $&cycles"
else
  echo "calibrate: fail rose, so no cycles figure (review R7)"
end
let code = 16*(v(xtx.d4) gt vh) + 8*(v(xtx.d3) gt vh) + 4*(v(xtx.d2) gt vh) + 2*(v(xtx.d1) gt vh) + (v(xtx.d0) gt vh)
meas tran codef find code at=$&tend
echo "final_code = $&codef"
write calibrate.raw vd code v(done) v(en)
* ---- hold: per-cycle peaks, each window from one rising zero crossing to the next ----
meas tran za when vd=0 rise=2 from=$&tdone
meas tran zb when vd=0 rise=22 from=$&tdone
let per = (zb - za)/20
let ta = za
let pmin = 1e3
let pmax = -1e3
let n = 0
while n < 2000
  if ta + 1.5*per > tend
    break
  end
  let tf = ta + per/2
  meas tran tb when vd=0 rise=1 from=$&tf
  meas tran pk max vd from=$&ta to=$&tb
  if pk < pmin
    let pmin = pk
  end
  if pk > pmax
    let pmax = pk
  end
  let ta = tb
  let n = n + 1
end
let amp_min_mv = pmin*1000
let amp_max_mv = pmax*1000
echo "amp_min_mv = $&amp_min_mv"
echo "amp_max_mv = $&amp_max_mv"
meas tran iavg avg i(vdd) from=$&tdone to=$&tend
let vcmt = (v(tankp) + v(tankn))/2
meas tran cmavg avg vcmt from=$&tdone to=$&tend
let tank_cm_mv = cmavg*1000
echo "tank_cm_mv = $&tank_cm_mv"
let t1 = tdone - 350n
meas tran repv find v(rep) at=$&t1
let rep_mv = repv*1000
echo "rep_mv = $&rep_mv"
let power_uw = -iavg*2*vh*1e6
echo "power_uw = $&power_uw"
* ---- review R5: cycle peaks 400 ns before and 200 ns after done ----
let t1 = tdone - 400n
let t2 = t1 + 2*per
meas tran pkm400 max vd from=$&t1 to=$&t2
let t1 = tdone + 200n
let t2 = t1 + 2*per
meas tran pkp200 max vd from=$&t1 to=$&t2
let amp_done_m400_mv = pkm400*1000
let amp_done_p200_mv = pkp200*1000
echo "amp_done_m400_mv = $&amp_done_m400_mv"
echo "amp_done_p200_mv = $&amp_done_p200_mv"
* ---- start-up from en (review R12: only from a dead tank) ----
meas tran t_on when v(en)=$&vh rise=1
let t1 = t_on - 50n
meas tran voffmax max vd from=$&t1 to=$&t_on
meas tran voffmin min vd from=$&t1 to=$&t_on
let voff = voffmax
if -voffmin > voff
  let voff = -voffmin
end
let tank_off_uv = voff*1e6
echo "tank_off_uv = $&tank_off_uv"
let tstop = 11.75u
let ta = tstop - 200n
let psum = 0
let n = 0
meas tran tz when vd=0 rise=1 from=$&ta
let ta = tz
while n < 200
  if ta + 1.5*per > tstop
    break
  end
  let tf = ta + per/2
  meas tran tb when vd=0 rise=1 from=$&tf
  meas tran pk max vd from=$&ta to=$&tb
  let psum = psum + pk
  let ta = tb
  let n = n + 1
end
let v90 = 0.9*psum/n
meas tran t90 when vd=$&v90 rise=1 from=$&t_on
let startup_ns = (t90 - t_on)*1e9
if voff < 1m
  echo "startup_ns = $&startup_ns"
else
  echo "calibrate: tank not below 1 mV when en rose, so no startup figure (review R12)"
end
.endc
.end
