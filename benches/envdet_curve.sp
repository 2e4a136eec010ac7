munco envdet_curve: detector law env - rep against tank amplitude, bias, input load, settling
* Review R4. Ideal sines on tankp/tankn at 433.92 MHz around the tank common mode vcm, one
* munco_envdet instance per amplitude, all in one transient. Each trial follows the FSM's
* timing: rst high for one 200 ns clock cycle from t = 0 (the operating point is taken with
* rst high, so every hold capacitor starts reset), then 1.2 us (six cycles) of settling; the
* comparator decides at t = 1.4 us. Figures:
*   env_rep_mv_aNNN   env - rep at 1.4 us, mean of the last 5 carrier periods, A = NNN mV
*   v_env_mv, v_rep_mv the two levels at A = 150 mV
*   settle_ns          time after rst falls until env - rep stays within 3% of its final
*                      value, A = 150 mV
*   ripple_mv          peak-to-peak of env - rep over the last 5 periods, A = 300 mV
*   ibias_ua           supply current with en high (vdd plus the en driver, which feeds the
*                      bias resistor), mean of the last 5 periods, A = 150 mV
*   ioff_na            static supply current with en low (operating point, A = 0)
*   cin_ff             capacitance into tankp, .ac at 433.92 MHz at the A = 0 operating point
*   rin_kohm           parallel resistance into tankp there (the common-mode tap, mostly)
*   cin_a150_ff, cin_a300_ff  large-signal capacitance into tankp at A = 150 and 300 mV
*   env_rep_mv_a150_cmlo, _cmhi  A = 150 mV with vcm 150 mV lower / higher
* No limits are set on these figures here; the bench threshold is chosen through the curve.

* Tank common mode: the plan's figure, not yet measured on munco_vco. A complementary pair
* with its PMOS sources on vdd holds its common mode one Vsg_p below vdd, about 0.8 V at the
* plan's tail current: 1.0 V at 1.8 V (architecture.md: 0.85-1.15 V at tt, about 0.2 V lower
* at 1.62 V). Replace with the VCO's measured common mode when it exists; the _cmlo/_cmhi
* figures show how much the curve moves with it.
.param vcm = {vdd - 0.8}
.param fc = 433.92meg
.param dcm = 0.15

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrst rst 0 PWL(0 {vdd} 200n {vdd} 201n 0)

* curve: A = 50 .. 300 mV differential peak, tankn in antiphase
Vp1 p1 0 SIN({vcm} 0.025 {fc} 0 0 0)
Vn1 n1 0 SIN({vcm} 0.025 {fc} 0 0 180)
X1 p1 n1 rst en e1 r1 vdd 0 munco_envdet
Vp2 p2 0 SIN({vcm} 0.050 {fc} 0 0 0)
Vn2 n2 0 SIN({vcm} 0.050 {fc} 0 0 180)
X2 p2 n2 rst en e2 r2 vdd 0 munco_envdet
* A = 150 mV: own vdd and en sources, for ibias_ua
Vdd3 vdd3 0 {vdd}
Ven3 en3 0 {vdd}
Vp3 p3 0 SIN({vcm} 0.075 {fc} 0 0 0)
Vn3 n3 0 SIN({vcm} 0.075 {fc} 0 0 180)
X3 p3 n3 rst en3 e3 r3 vdd3 0 munco_envdet
Vp4 p4 0 SIN({vcm} 0.100 {fc} 0 0 0)
Vn4 n4 0 SIN({vcm} 0.100 {fc} 0 0 180)
X4 p4 n4 rst en e4 r4 vdd 0 munco_envdet
Vp5 p5 0 SIN({vcm} 0.125 {fc} 0 0 0)
Vn5 n5 0 SIN({vcm} 0.125 {fc} 0 0 180)
X5 p5 n5 rst en e5 r5 vdd 0 munco_envdet
Vp6 p6 0 SIN({vcm} 0.150 {fc} 0 0 0)
Vn6 n6 0 SIN({vcm} 0.150 {fc} 0 0 180)
X6 p6 n6 rst en e6 r6 vdd 0 munco_envdet

* common mode moved by -dcm and +dcm, A = 150 mV
Vpl pl 0 SIN({vcm-dcm} 0.075 {fc} 0 0 0)
Vnl nl 0 SIN({vcm-dcm} 0.075 {fc} 0 0 180)
Xl pl nl rst en el rl vdd 0 munco_envdet
Vph ph 0 SIN({vcm+dcm} 0.075 {fc} 0 0 0)
Vnh nh 0 SIN({vcm+dcm} 0.075 {fc} 0 0 180)
Xh ph nh rst en eh rh vdd 0 munco_envdet

* en low, rst low, own vdd and en sources, for ioff_na (operating point at A = 0)
Vddo vddo 0 {vdd}
Veno eno 0 0
Vpo po 0 SIN({vcm} 0.075 {fc} 0 0 0)
Vno no 0 SIN({vcm} 0.075 {fc} 0 0 180)
Xo po no 0 eno eo ro vddo 0 munco_envdet

* input load: small signal on tankp only, rst low, A = 0
Vpa pa 0 DC {vcm} AC 1
Vna na 0 DC {vcm}
Xa pa na 0 en ea ra vdd 0 munco_envdet

.control
set noaskquit
* static current with en low: the operating point, where every hold node has come to rest
* (in a transient a follower keeps charging its hold capacitor towards the peak for ever
* more slowly, C*n*Ut/t, which is not a supply current of the idle block)
save i(vddo) i(veno)
op
let ioff_na = -(i(vddo) + i(veno))*1e9
echo "ioff_na = $&ioff_na"

* input capacitance at the carrier (imaginary part of the admittance into tankp)
save i(vpa)
ac lin 1 433.92meg 433.92meg
let yin = -i(vpa)
let cin = imag(yin)/(2*pi*433.92e6)
let rin = 1/real(yin)
let cin_ff = cin*1e15
let rin_kohm = rin*1e-3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* the trials
save e1 r1 e2 r2 e3 r3 e4 r4 e5 r5 e6 r6 el rl eh rh i(vdd3) i(ven3) i(vp3) i(vp6)
tran 20p 1.4u 0 40p
* figures over the last 5 carrier periods before the decision at 1.4 us
let t2 = 1.4e-6
let t1 = t2 - 5/433.92e6
let w1 = (v(e1) - v(r1))*1e3
let w2 = (v(e2) - v(r2))*1e3
let w3 = (v(e3) - v(r3))*1e3
let w4 = (v(e4) - v(r4))*1e3
let w5 = (v(e5) - v(r5))*1e3
let w6 = (v(e6) - v(r6))*1e3
let wl = (v(el) - v(rl))*1e3
let wh = (v(eh) - v(rh))*1e3
let we3 = v(e3)*1e3
let wr3 = v(r3)*1e3
let wi3 = -(i(vdd3) + i(ven3))*1e6
meas tran env_rep_mv_a50 avg w1 from=$&t1 to=$&t2
meas tran env_rep_mv_a100 avg w2 from=$&t1 to=$&t2
meas tran env_rep_mv_a150 avg w3 from=$&t1 to=$&t2
meas tran env_rep_mv_a200 avg w4 from=$&t1 to=$&t2
meas tran env_rep_mv_a250 avg w5 from=$&t1 to=$&t2
meas tran env_rep_mv_a300 avg w6 from=$&t1 to=$&t2
meas tran env_rep_mv_a150_cmlo avg wl from=$&t1 to=$&t2
meas tran env_rep_mv_a150_cmhi avg wh from=$&t1 to=$&t2
meas tran v_env_mv avg we3 from=$&t1 to=$&t2
meas tran v_rep_mv avg wr3 from=$&t1 to=$&t2
meas tran ripple_mv pp w6 from=$&t1 to=$&t2
meas tran ibias_ua avg wi3 from=$&t1 to=$&t2
* large-signal input capacitance into tankp: the current's component in quadrature with
* the drive (tankp = vcm + a*sin(wt)) over the last 5 periods, i1q = (2/T5)*integral, over w*a
let wq3 = -i(vp3)*cos(2*pi*433.92e6*time)*2/(t2 - t1)/(2*pi*433.92e6*0.075)*1e15
let wq6 = -i(vp6)*cos(2*pi*433.92e6*time)*2/(t2 - t1)/(2*pi*433.92e6*0.150)*1e15
meas tran cin_a150_ff integ wq3 from=$&t1 to=$&t2
meas tran cin_a300_ff integ wq6 from=$&t1 to=$&t2
* settling at A = 150 mV: the last time after rst falls (201 ns) that env - rep lies 3% or
* more away from its final value
let wdev = abs(w3 - env_rep_mv_a150) - 0.03*abs(env_rep_mv_a150)
let wt = (time - 201e-9)*1e9
meas tran settle_ns find wt when wdev=0 cross=last
.endc
.end
