* munco_tx_model: the whole transmitter on the envelope model, for the model's calibration
* (the bench `model_cal`, review R11/R16) and the yield's Monte Carlo. The same FSM as munco_tx:
* munco_cal in d_cosim (build/cosim/munco_cal_cosim.so, `make cosim`), the same bridges.
*   XVCO    model/munco_vco.va (OpenVAF, build/model/munco_vco.osdi): amplitude amp (the
*           differential peak, in V) against the code, trim and enable; carrier fc in GHz.
*   detector  env - rep as one node x (V): after the FSM's det_rst it starts from m_det_v0 and
*           relaxes towards fdet(A) + m_dos with the time constant m_det_tau; fdet is the
*           transistor detector's env - rep at the decision (1.4 us) against A, a table. The
*           transistors hold env - rep at 0 during the reset and its release throws it to
*           about -0.25 V (model/fit.py, fit_det): x sits at m_det_v0 while det_rst is high,
*           when no comparator decision falls, so that it starts from there at the release.
*   comparator  q = 1 when x > vthr + m_vos, latched at cmp_clk's rise and held till the next
*           (as munco_cmp holds q); m_vos is its offset at rep's level.
* Every m_* parameter comes from model/fit.py's fit at the corner, written into each deck's
* .param lines by model/calib.py (params_text), a yield sample's m_ibit0..4, m_vos and m_dos
* in place of the fit's.
.subckt munco_tx_model vdd clk rst_n en t2 t1 t0 vtune amp x done fail code
* munco_vco_fit: the deck's card (model/calib.py vco_card), every parameter from its m_* param
NVCO d4 d3 d2 d1 d0 en t2 t1 t0 vtune amp fc ib munco_vco_fit

* detector: a 1 nF node; det_rst (0..vdd) pulls x to m_det_v0 within 1 ns
Cx x 0 1n
Bx 0 x I = 1n*((1 - v(det_rst)/{vdd})*(m_fdet(v(amp)) + {m_dos} - v(x))/{m_det_tau}
+ + (v(det_rst)/{vdd})*({m_det_v0} - v(x))/1n)

* comparator
Bq qa 0 V = {vdd}*u(v(x) - {m_vthr} - {m_vos})
AQA [qa] [qa_d] munco_a2d
AQ qa_d cmp_clk_d null null q_d q_nd munco_qlatch
.model munco_qlatch d_dff ic=0

* FSM: in [clk rst_n en q], out [d4..d0 det_rst cmp_clk det_en done fail]
AFSM [clk_d rst_d en_d q_d] [d4_d d3_d d2_d d1_d d0_d det_rst_d cmp_clk_d det_en_d done_d fail_d]
+ munco_fsm
AIN [clk rst_n en] [clk_d rst_d en_d] munco_a2d
AOUT [d4_d d3_d d2_d d1_d d0_d det_rst_d done_d fail_d]
+ [d4 d3 d2 d1 d0 det_rst done fail] munco_d2a
.model munco_fsm d_cosim simulation="$ROOT/build/cosim/munco_cal_cosim.so"
.model munco_a2d adc_bridge in_low={vdd/2} in_high={vdd/2}
.model munco_d2a dac_bridge out_low=0 out_high={vdd}
Bcode code 0 V = 16*u(v(d4)-{vdd/2}) + 8*u(v(d3)-{vdd/2}) + 4*u(v(d2)-{vdd/2})
+ + 2*u(v(d1)-{vdd/2}) + u(v(d0)-{vdd/2})
.ends munco_tx_model
