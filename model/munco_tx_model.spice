* munco_tx_model: the whole transmitter on the envelope model, for the model's calibration
* (the bench `model_cal`, review R11/R16) and the yield's Monte Carlo. The same FSM as munco_tx:
* munco_cal in d_cosim (build/cosim/munco_cal_cosim.so, `make cosim`), the same bridges.
*   XVCO    model/munco_vco.va (OpenVAF, build/model/munco_vco.osdi): amplitude amp (the
*           differential peak, in V) against the code, trim and enable; carrier fc in GHz.
*   detector  env - rep as one node x (V): after the FSM's det_rst it starts from m_det_v0 and
*           relaxes towards fdet(A) + m_dos with the time constant m_det_tau; fdet is the
*           transistor detector's env - rep at the decision (1.4 us) against A, a table.
*   comparator  q = 1 when x > vthr + m_vos, latched at cmp_clk's rise and held till the next
*           (as munco_cmp holds q); m_vos is its offset at rep's level.
* Every m_* parameter comes from model/fit.py's fit at the corner (the run folder's
* model_params.spice), and a yield sample moves m_ibit0..4, m_vos and m_dos.
.subckt munco_tx_model vdd clk rst_n en t2 t1 t0 vtune amp x done fail code
NVCO d4 d3 d2 d1 d0 en t2 t1 t0 vtune amp fc ib munco_vco_fit
.model munco_vco_fit munco_vco vth={vdd/2} ibit0={m_ibit0} ibit1={m_ibit1} ibit2={m_ibit2}
+ ibit3={m_ibit3} ibit4={m_ibit4} kdibl={m_kdibl} gmk={m_gmk} gma={m_gma} eta={m_eta}
+ nlim={m_nlim} kv={m_kv} taus={m_taus} ms={m_ms} gp0={m_gp0} gpt0={m_gpt0} gpt1={m_gpt1} gpt2={m_gpt2} ct0={m_ct0}
+ ctb0={m_ctb0} ctb1={m_ctb1} ctb2={m_ctb2} cvm={m_cvm} cvd={m_cvd} vmid={m_vmid} vw={m_vw}
+ lcoil={m_lcoil} afl={m_afl}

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
