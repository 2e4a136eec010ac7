munco standby: the whole transmitter's supply current in idle and in sleep (review R29)
* munco_tx with the bench coil and the two 100 fF loads, en low and rst_n low, the clock
* stopped (clk held low), trim 3, Vtune 0.9 V through the data source's 10 kOhm. Two states:
*   idle   the 6 uA bias on (drawn from vdd, as in calibrate: counted once, in vdd's current)
*   sleep  the bias off
* en low opens the tail DAC's branches and munco_vref's n-well mirror (XSW), so vnw rises to
* vdd and the PMOS pair's forward body bias is released; the FSM holds det_en, det_rst and
* cmp_clk low under rst_n, so the detector and the comparator draw nothing either.
* Each state's current is read from a transient, not from the operating point (a failed
* operating point silently becomes a transient in ngspice): 10 us from the operating point at
* the state's bias, the mean of i(vdd) over the last 5 us. Nothing switches, so the step is
* large (50 ns).
* What the deck cannot see (the datasheet sums the three parts, review R29):
*   the FSM runs in d_cosim and draws nothing here: its cells' leakage comes from the flow's
*   power report at the hot Liberty (bench logic_flow, logic_leak_ua);
*   the PMOS pair's vertical PNP (source, n-well, substrate) is not in the MOSFET model. By
*   hand: I_C = I_S (exp(V_EB/U_T) - 1) with V_EB = vdd - vnw. munco_vref's own estimate is
*   about 1 uA at 125 C at the transmit state's forward bias (taken as 0.35 V, the middle of
*   its 0.31-0.40 V); the same device at V_EB gives pnp_est_na = 1000 exp((V_EB - 0.35)/U_T) nA.
* Figures: idle_ua, sleep_ua (mean vdd current, uA); idle_vnw_fwd_mv, sleep_vnw_fwd_mv
* (vdd - vnw at the end of each state, mV); idle_pnp_est_na, sleep_pnp_est_na (the PNP by hand,
* nA). Rows (signoff/munco.toml): ss_hot on 1.62 V and ff_cold moved to 125 C on 1.98 V.

* ---- Include ----
.include $ROOT/analog/munco_core.spice
.include $ROOT/analog/munco_tx.spice
.include $ROOT/benches/coil.spice

* ---- Parameters ----
.param ibon = 6u
.csparam ibon={ibon}

* ---- Sources ----
vdd vdd 0 {vdd}
ib vdd ibias {ibon}
vtune vts 0 0.9
rvt vts vtune 10k
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vclk clk 0 0
vrst rst_n 0 0
ven en 0 0
Ethn thn 0 rep 0 1
Ethp thp 0 rep 0 1

* this run's temperature in kelvin, for U_T
btk tkel 0 v = temper + 273.15

* ---- DUT ----
xtx vdd 0 tankp tankn vtune ibias clk rst_n en t2 t1 t0 thp thn rep done fail munco_tx
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f

* ---- Measure ----
.control
save i(vdd) v(vdd) v(xtx.xcore.vnw) v(tkel)
setplot const
let ut = 0
let idle_fwd = 0
let sleep_fwd = 0
let idle_ua = 0
let sleep_ua = 0
* idle: the bias on
tran 50n 10u 0 50n
meas tran iav avg i(vdd) from=5u to=10u
let fwd = v(vdd)[length(v(vdd))-1] - v(xtx.xcore.vnw)[length(v(vdd))-1]
let const.idle_ua = -iav*1e6
let const.idle_fwd = fwd*1e3
let const.ut = 1.380649e-23*v(tkel)[0]/1.602176634e-19
destroy all
* sleep: the bias off
alter ib dc = 0
tran 50n 10u 0 50n
meas tran iav avg i(vdd) from=5u to=10u
let fwd = v(vdd)[length(v(vdd))-1] - v(xtx.xcore.vnw)[length(v(vdd))-1]
let const.sleep_ua = -iav*1e6
let const.sleep_fwd = fwd*1e3
destroy all
setplot const
let idle_pnp = 1000*exp((idle_fwd/1000 - 0.35)/ut)
let sleep_pnp = 1000*exp((sleep_fwd/1000 - 0.35)/ut)
echo "idle_ua = $&idle_ua"
echo "sleep_ua = $&sleep_ua"
echo "idle_vnw_fwd_mv = $&idle_fwd"
echo "sleep_vnw_fwd_mv = $&sleep_fwd"
echo "idle_pnp_est_na = $&idle_pnp"
echo "sleep_pnp_est_na = $&sleep_pnp"
.endc
.end
