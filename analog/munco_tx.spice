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
* Drivers (review R38): no ideal source stands between the blocks. Each FSM output that reaches
* an analog block leaves the FSM through an inverting dac_bridge (munco_d2an: node *_n, high for
* a logic 0) and a kit standard-cell inverter, sky130_fd_sc_hd, as transistors, whose output
* keeps the block's net name (d4..d0, det_rst, cmp_clk, det_en), so v(xtx.d4) is what the DAC's
* gates see. en reaches munco_core through a kit buffer on the net en_core (the FSM keeps its
* own adc_bridge on the en pin). done and fail leave munco_tx for the chip's logic and reach no
* analog block here: they keep the plain bridge. The cells run from vdd and vss (VPB on vdd,
* VNB on vss).
* Loads (a deck run by hand at tt, 1.8 V: each pin's charge for a 0-to-vdd ramp, the blocks
* biased as here): en 149 fF (the DAC's 31 x 4/0.15 um branch switches and munco_vref's
* 1/0.15 um switch), d4 77, d3 39, d2 19, d1 9.6, d0 4.8 fF (2^k x 4/0.15 um switches),
* det_rst 4.9 fF, cmp_clk 4.3 fF, det_en 19 fF with 2.5 uA DC into the detector's bias
* resistor while high. Wiring is not in these figures.
* Why inverters: a first cut with buffers (buf_4 on en and d4, buf_2 elsewhere, 74 transistors)
* made every Newton iteration of calibrate 1.72 times as long (3 us of calibrate at tt, the same
* 57.4k time points; calibrate 383 s against 214 s of CPU, fsk 865 s against 539 s), against
* CI's budget (design note 63). An inverter is the smallest cell that drives: 22 transistors
* here. The kit's cells (sizes written w=650000u, scaled to um by the models' .option
* scale=1u): at tt, 1.8 V, 27 C, from a 10 ps input edge, buf_2 into 107.8 fF 0.450 ns (50-50)
* and 0.572 ns rise (20-80), against the kit's liberty (tt, 25 C) 0.426 and 0.521 ns; buf_4
* into 174.1 fF 0.382 and 0.464 ns against 0.405 and 0.477 ns. The kit's netlist gives no
* junction areas.
* Under signoff the kit's cells come from the kit as the models do (a deck's copies of them
* are dropped); the .include serves decks that other scripts run (model/model_cal.py).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt munco_tx vdd vss tankp tankn vtune ibias clk rst_n en t2 t1 t0 thp thn rep done fail
XCORE tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en_core vdd vss munco_core
XDET tankp tankn det_rst det_en env rep vdd vss munco_envdet
XCMP env rep thp thn cmp_clk det_en q vdd vss munco_cmp
* FSM: in [clk rst_n en q], out [d4..d0 det_rst cmp_clk det_en done fail]
AFSM [clk_d rst_d en_d q_d] [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d]
+ munco_fsm
AIN [clk rst_n en q] [clk_d rst_d en_d q_d] munco_a2d
* d4..d0, det_rst, cmp_clk, det_en through inverting bridges to their inverters; done and fail
* plain
AOUTN [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d]
+ [d4_n d3_n d2_n d1_n d0_n det_rst_n cmp_clk_n det_en_n] munco_d2an
AOUT [done_d fail_d] [done fail] munco_d2a
.model munco_fsm d_cosim simulation="$ROOT/build/cosim/munco_cal_cosim.so"
.model munco_a2d adc_bridge in_low={vdd/2} in_high={vdd/2}
.model munco_d2a dac_bridge out_low=0 out_high={vdd}
.model munco_d2an dac_bridge out_low={vdd} out_high=0
* ---- drivers: inverters (pins A VGND VNB VPB VPWR Y), the buffer (A VGND VNB VPB VPWR X) ----
* en: the largest load, 149 fF: buf_2 (max_capacitance 316 fF), with room for the wire across
* the DAC array to munco_vref; a buffer, since en comes from the pin, not from a bridge
XBEN en vss vss vdd vdd en_core sky130_fd_sc_hd__buf_2
* d4: 77 fF, twice d3's: inv_2, so that the code's bits switch with like edges between two
* trials' codes
XBD4 d4_n vss vss vdd vdd d4 sky130_fd_sc_hd__inv_2
* d3..d0: 39 fF and less, under a quarter of inv_1's max_capacitance
XBD3 d3_n vss vss vdd vdd d3 sky130_fd_sc_hd__inv_1
XBD2 d2_n vss vss vdd vdd d2 sky130_fd_sc_hd__inv_1
XBD1 d1_n vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
XBD0 d0_n vss vss vdd vdd d0 sky130_fd_sc_hd__inv_1
* det_rst: 4.9 fF of switch gates in the detector
XBRST det_rst_n vss vss vdd vdd det_rst sky130_fd_sc_hd__inv_1
* cmp_clk: 4.3 fF, one flop's output strobing one comparator, not a clock tree
XBCLK cmp_clk_n vss vss vdd vdd cmp_clk sky130_fd_sc_hd__inv_1
* det_en: 19 fF and the detector's 2.5 uA bias current while high, which inv_1's pull-up
* carries with a drop of a few mV
XBDET det_en_n vss vss vdd vdd det_en sky130_fd_sc_hd__inv_1
.ends munco_tx
