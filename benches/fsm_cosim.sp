munco fsm_cosim: the calibration FSM through d_cosim in ngspice, ideal comparator
* Needs the Verilator library: run `make cosim` first (builds build/cosim/munco_cal_cosim.so
* from rtl/munco_cal.sv and its wrapper rtl/munco_cal_cosim.sv). Without it d_cosim fails to
* load and the run fails.
*
* The path the calibrate deck uses, without the analog blocks: munco_cal in d_cosim, analog
* clk, rst_n and en through adc_bridge, every output back through dac_bridge (out_high = {vdd},
* review R12). The code on d4..d0 is read back from the bridges' analog outputs by a B source;
* the comparator's decision is code >= 13, latched at cmp_clk's rise and held till the next
* (as munco_cmp holds q), so q = 1 reads "amplitude clears" for codes 13..31 and the SAR
* must end at r = 12, final code min(12 + 3, 31) = 15.
* Clock 5 MHz, rising edges at k * 200 ns; rst_n rises at 0.5 us, a falling clock edge; en is
* high throughout. Figures:
*   cycles      rising clock edges from rst_n's rise to done's rise, done's included (the
*               calibrate deck's count; munco_cal: 2 + 40 + 1 = 43)
*   final_code  the code on d4..d0 at 10 us, read through the bridges (15 expected)
*   fail        v(fail) / vdd at 10 us (0 expected)
* XSPICE bridges and gates default to 1 ns delays; they are left at their defaults, so done's
* rise reaches the analog side about 2 ns after its clock edge (adc_bridge in, dac_bridge out),
* well inside one 200 ns period. Times are taken where a signal crosses vdd / 2.

Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
Vrst rst_n 0 PWL(0 0 500n 0 501n {vdd})
Ven en 0 {vdd}

* ---- the FSM: in [clk rst_n en q], out [d4..d0 det_rst cmp_clk det_en done fail] ----
.model fsm d_cosim simulation="$ROOT/build/cosim/munco_cal_cosim.so"
acal [clk_d rst_d en_d q_d] [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d] fsm

* analog to digital at vdd / 2 (1 ns default delays)
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2}
abin [clk rst_n en] [clk_d rst_d en_d] bin

* digital to analog, full swing to {vdd} (1 ns default delays)
.model bout dac_bridge out_low=0 out_high={vdd}
about [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d]
+ [d4 d3 d2 d1 d0 det_rst cmp_clk det_en done fail] bout

* ---- ideal comparator: code read back from the analog bridges, decision code >= 13 ----
Bcode code 0 V = 16*u(v(d4)-{vdd/2}) + 8*u(v(d3)-{vdd/2}) + 4*u(v(d2)-{vdd/2})
+ + 2*u(v(d1)-{vdd/2}) + u(v(d0)-{vdd/2})
Bclr clr 0 V = {vdd}*u(v(code)-12.5)
abclr [clr] [clr_d] bin
* latched at cmp_clk's rise, held till the next (q low until the first decision)
.model qlatch d_dff ic=0
aq clr_d cmp_clk_d null null q_d q_nd qlatch

.control
tran 1n 10u
meas tran t_rst when v(rst_n)={vdd/2} rise=1
meas tran t_done when v(done)={vdd/2} rise=1
meas tran t_clk0 when v(clk)={vdd/2} rise=1
meas tran v_fail find v(fail) at=10u
meas tran v_code find v(code) at=10u
meas tran v_vdd find v(vdd) at=10u
* edges in (t_rst, t_done]: rising crossings fall at t_clk0 + k * 200 ns
let cycles = floor((t_done - t_clk0) / 200n) - floor((t_rst - t_clk0) / 200n)
let final_code = floor(v_code + 0.5)
* fail_flag: the name fail is taken by the node v(fail); {vdd} is not a number in let
let fail_flag = floor(v_fail / v_vdd + 0.5)
echo "cycles = $&cycles"
echo "final_code = $&final_code"
echo "fail = $&fail_flag"
.endc
.end
