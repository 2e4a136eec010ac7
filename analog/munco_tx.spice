* munco_tx: the whole transmitter core: munco_core (VCO, varactor bias, trim bank, tail DAC),
* the envelope detector, the comparator and the calibration FSM munco_cal running in ngspice's
* d_cosim (Verilator library build/cosim/munco_cal_cosim.so, made by `make cosim`).
* Included by decks, never listed as a cell. The coil and the 100 fF loads are the bench's.
*   thp, thn  the amplitude threshold as a differential level: the bench makes thn = v(rep)
*             and thp = v(rep) + Vthr (review R3)
*   rep       the detector's replica output, brought out for that threshold
*   en        enable: gates the tail DAC's branches and tells the FSM (second review, case 1)
* Bridges: adc_bridge at vdd/2; dac_bridge swings 0 to {vdd} (its default out_high is 1 V,
* review R12). XSPICE bridges keep their default 1 ns delays, far inside a 200 ns cycle.
.subckt munco_tx vdd vss tankp tankn vtune ibias clk rst_n en t2 t1 t0 thp thn rep done fail
XCORE tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd vss munco_core
XDET tankp tankn det_rst det_en env rep vdd vss munco_envdet
XCMP env rep thp thn cmp_clk det_en q vdd vss munco_cmp
* FSM: in [clk rst_n en q], out [d4..d0 det_rst cmp_clk det_en done fail]
AFSM [clk_d rst_d en_d q_d] [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d]
+ munco_fsm
AIN [clk rst_n en q] [clk_d rst_d en_d q_d] munco_a2d
AOUT [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d]
+ [d4 d3 d2 d1 d0 det_rst cmp_clk det_en done fail] munco_d2a
.model munco_fsm d_cosim simulation="$ROOT/build/cosim/munco_cal_cosim.so"
.model munco_a2d adc_bridge in_low={vdd/2} in_high={vdd/2}
.model munco_d2a dac_bridge out_low=0 out_high={vdd}
.ends munco_tx
