# munco review table

Each finding of the design review of the plan (R1–R14), and each case of the second review,
with the test or run in this project that covers it and what that run shows now. Benches run
with `signoff sim signoff/munco.toml BENCH --corner C`; the whole set runs in CI through
`signoff run signoff/munco.toml`. Figures below name their bench, corner and run. Since issue
6 munco_core is drawn: the benches that include it simulate its extracted netlist (each run's
cells.spice opens with "munco_core, extracted by the project"), with munco_envdet and munco_cmp
from their schematics; signoff's own table (spec/values.csv) marks such runs "schematic"
because those two blocks have no layout. Where a finding waits for a later issue, the row says
so and the item stands on signoff/pending.

## First review (R1–R14)

| finding | test or run | result now |
|---|---|---|
| R1 varactor biased by the tank common mode | munco_vref (vvar = I·R + Vgs of a threshold-tracking diode) and the MIM-coupled varactors of munco_vco; bench `vtune_sweep` (carrier against Vtune 0–1.8 V at trim 3, small-signal, every corner) and `tune` | C–V middle at Vtune 0.95 V (tt), 0.82 V (ss_cold), 0.90 V (ss_hot), 0.86 V (ff_cold) on the extracted core; span inside 0.3–1.5 V 6.3–7.2% of f with the 64-finger varactors (vtune_sweep, small-signal; own rows varactor_mid in munco.toml and core_varactor_mid in core.toml, 0.7–1.1 V, met) (CI check of commit 1240220). Before the drawn core: 0.92, 0.81, 0.89, 0.82 V (CI check of commit 0b2db68) |
| R2 trim steps against the varactor span | `tune` at every corner, both coil ends: f_lo_tK, f_hi_tK for every code and overlap_min_mhz | on the extracted core, reach 9.0–13.0 MHz at the four corners and both coil ends; least overlap of neighbouring codes 13.3 MHz (ss_hot) to 18.9 MHz (ff_cold); every code's f_lo and f_hi printed (CI check of commit 1240220) |
| R3 detector and comparator common mode | PMOS-input comparator (pfet_01v8_lvt); thn = v(rep), thp = v(rep) + Vthr by E sources in every deck; bench `cmp_cm` (trip point against input common mode 0.1–0.9 V) and `offset` at the detector's common mode | cmp_cm now sweeps 0.1–1.2 V: the trip point is flat to 0.16 mV wherever the comparator decides within 50 ns; no decision within 50 ns above 0.7 V at ss_cold and above 1.0 V at ss_hot on 1.62 V, where rep sits at 0.39 and 0.86 V (CI check of commit 1240220); at ss_hot on 1.98 V it decides up to 1.2 V (cmp_cm, `signoff sim --at vdd=1.98`, commit 2a4fd5e's comparator), where rep sits at 1.21 V (calibrate, CI check of commit 1240220). rep at the last decision: 0.83 V (tt), 0.39 V (ss_cold), 0.86 V (ss_hot), 0.88 V (ff_cold) (CI check of commit 1240220); the offset bench runs at 0.65 V, rep's level at tt on 1.62 V |
| R4 the detector's law is logarithmic | bench `envdet_curve`: env − rep against A = 50–300 mV, at tt, −40 C, 125 C, ss_cold, ss_hot, ff_cold | at A = 150 mV: 26.7 mV (tt), 30.1 mV (−40 C), 22.3 mV (125 C); fits nUt·ln I0(A/2nUt) within 1% with n = 1.65–2.00 per corner (envdet_curve at tt with --at temp=-40 and 125; the corner figures also in the CI check). The calibrate deck takes Vthr = 26.7 mV, the tt value for a 150 mV trip. The bench's tank common mode is vdd − 0.8 V at every corner; calibrate measures vdd − 0.62 V (tt), − 0.83 V (ss_cold), − 0.48 V (ss_hot), − 0.69 V (ff_cold); a 0.15 V shift moved the curve by under 1% except at 1.5 V |
| R5 done with the final code | munco_cal applies the final code on the edge that reads the last q and raises done one edge later; asserted by `logic_reset` (Icarus) and shown by `calibrate`'s amp_done_m400_mv / amp_done_p200_mv | logic_reset: 57 passed, 0 failed. calibrate on the extracted core: the peak 400 ns before done (last trial, its own code) is 149 mV at tt, 175 ss_cold, 135 ss_hot, 144 ff_cold; 200 ns after done it already equals the hold's (278, 247, 273, 280 mV) (CI check of commit 1240220) |
| R6 the 45-cycle budget and reset's phase | `logic_reset` sweeps rst_n's release over 16 phases of one period and counts as the deck does; `calibrate` releases rst_n at a falling clock edge and counts rising edges to done's | 43 edges at every phase (logic_reset); cycles = 43 (calibrate, tt) |
| R7 a failed calibration passes the rows | the deck prints no cycles figure when fail rises; planted fault tests/faults/q_stuck_low.patch (q tied low) with fails = "spec:cal_cycles" (since issue 16 "spec:cal_cycles_ff_cold_1v62", one calibrate run, review R33); `logic_reset` threshold 32 (nothing clears): fail with code 31 | fault q_stuck_low caught: cal_cycles fails at every corner (faults check of `signoff run`, 729 s); logic_reset: threshold 32 gives fail with code 31 |
| R8 DAC headroom at ss_cold and 1.5 V | bench `dac_headroom`: VCO with the DAC at codes 8, 16, 31, delivered current and tail voltage, at ss_cold 1.62 V and 1.5 V; the ith_ac, tune and calibrate benches drive the tail through munco_dac | own rows dac_ratio_c8, _c16, _c31 (at least 0.95, ss_cold), now through the core's ports on the extracted core: 1.045, 1.064, 1.094 (CI check of commit 1240220); on the schematic with the old inner probe, before the body bias: 1.013, 1.045, 1.085 with the tail at 134, 232, 450 mV (design notes 19). At 1.5 V the stretch now calibrates at every corner (design notes 21 and the README) |
| R9 tank loss beyond the coil | bench `ith_ac`: .ac of VCO, trim, DAC and coil, resonance and Re(Y) against code, trim 0 and 7, every corner; tune runs at code 20 from a 200 mV start | on the extracted core, Rp_eff (code 0, trim 0 / 7): 2.93 / 2.09 kΩ at tt, 2.92 / 1.99 ss_cold, 2.77 / 1.86 ss_hot, 3.24 / 2.39 ff_cold; Ith (trim 0 / 7): 41 / 57 µA at tt, 32 / 47 ss_cold, 53 / 80 ss_hot, 31 / 41 ff_cold (ith_ac through the core's ports, `signoff sim signoff/munco.toml ith_ac --corner tt,ss_cold,ss_hot,ff_cold` on commit 1240220's circuits; not a row, so `signoff run` does not run it). Trim 7 at ss_hot needs 80 µA, code 14, well inside the DAC |
| R10 comparator kickback on rep | munco_envdet gives rep the same hold capacitor and bias as env; the comparator has a steady tail and integrating input stage; bench `detcmp` (detector + comparator on an ideal sine, trip amplitude by bisection, kick on the holds); `cmp_cm` kick on 1 pF holds | detcmp, tt: trip at 149.8 mV against 150 mV predicted, kick 21.5 µV; cmp_cm: 33–40 µV at every corner (budget 1 mV) |
| R11 yield rests on unchecked model parts | the model is fitted per corner from transistor benches of every part the verdict rests on (model/fit.py: the core's loss and Gm0 against tail current by .ac, the DAC's delivered current at every code, the amplitude against code after a calibration-like history, the detector's curve and settling, the comparator's trip point); own rows model_code_diff and model_amp_error (bench model_cal) at ss_cold and ss_hot; the same at tt and ff_cold recorded as stretch rows | CI check of commit e1124db: ss_cold code 11 against 11, hold 249.8 against 246.7 mV (+1.3%); ss_hot 14 against 14, 284.2 against 271.4 mV (+4.7%): both rows met. At tt and ff_cold (stretch rows) the model ends one code low, −10.1% and −9.6% (design note 41). The check of commit 6926fff failed model_code_diff at ss_cold (−1), cured by the fit of design note 42. Yield designed for at least 99.7%: 100% at both corners |
| R12 benches that measure the wrong thing | power from the vdd source alone with the 6 µA bias on vdd; dac_bridge out_high = {vdd}; en gates the DAC's branches; no startup figure unless the tank is below 1 mV at the end of the enable-low window | power 174.9 µW at tt on the extracted core (vdd's source, bias included); tank at the end of the enable-low window 0.47 µV (tt) to 8.2 µV (ff_cold), so start-up is measured from a dead tank: 94–122 ns (CI check of commit 1240220) |
| R13 supply ends missing from the carrier row | own rows tune_reach_ss_hot_1v98 and tune_reach_ff_cold_1v62 (tune at ss_hot with vdd = 1.98 V and at ff_cold with 1.62 V) | on the extracted core: tune_reach_ss_hot_1v98 1.31 MHz (short coil; 3.87 MHz long), neighbouring codes meeting within 0.01 MHz; tune_reach_ff_cold_1v62 10.08 MHz (CI check of commit 1240220). The issue's 3 MHz goal is missed at ss_hot on 1.98 V (signoff/pending tune_goal_3mhz; design notes 22, 25) |
| R14 CI time | calibrate at 31.7 ps steps, one ngspice process a run; the model's commands fit in their own run folders in a few minutes; the yield's samples on the model alone, one small ngspice process a sample (design note 38: one process for all gave wrong FSM decisions after reset); run times below | CI check of commit e1124db (.ci/run on a clean clone, empty HOME, 8 cores, 2026-12-23): 32 min in all; munco's spec check 1530 s and faults 332 s (q_stuck_low and model_gm_high). Wall time a run, many at once (file times of each run folder): calibrate 261–337 s on the extracted core (11 runs), tune 77–96 s (12), model 160–182 s a corner (fit 116–138 s, transistor bisection 41–43 s, the model's 0.3 s), model_cal 419–449 s at four corners (calibrate 297–317 s, fit 113–135 s), yield 317–327 s (fit 117–119 s, mismatch 133–146 s, 500 samples 63–64 s), logic_flow 172 s, detcmp 160 s, cmp_cm 57–72 s, envdet_curve 21–24 s, dac_headroom 19 s, offset 10–16 s a sample (150), envdet_mm 4–7 s a sample (150), dac_mm, tank_noise and vtune_sweep under 3 s. Before: the CI check of commit ad22833, 31.5 min; of commit 1240220, 28 min |

## Second review (issue 4)

| case | test or run | result now |
|---|---|---|
| 1. rst_n released while en is low calibrates a dead oscillator | munco_cal has a synchronised en input: before done, en low holds the FSM at trial 0 (d = 0, detector off) and en falling restarts it; after done, en changes nothing. `logic_reset` cases: en rising 7 cycles after rst_n, en low throughout, en falling in trial 2, en falling between the final code and done, en falling after done; `calibrate` lowers and raises en after done and checks that the code holds | fixed: logic_reset 57 passed, 0 failed; calibrate keeps the code through en's fall and rise |

## Review of the first cut and of the plan for the drawn core (R15–R23, issue 6)

| finding | test or run | result now |
|---|---|---|
| R15 one threshold written in three decks | benches/vthr.spice holds the one `.param vthr` (29 mV since the model issue, review R21); calibrate, offset, detcmp, cmp_cm, envdet_mm and the model's commands (model/fit.py reads the file) use it; detcmp_trip re-centred on the new trip point at tt (156.8 mV, ±10%: 141.1–172.5 mV) | `grep -rn "param vthr" benches` shows the one definition; CI checks of commits ad22833 and e1124db: detcmp_trip 156.8 mV at tt; every calibrate row, the supply ends, the 1.5 V stretch and the spread (1.15) still met with the new threshold, each corner at its old code (tt 12, ss_cold 11, ss_hot 14, ff_cold 10) |
| R16 the model-against-transistor rows compare two benches | the command bench model_cal runs the transistor calibrate deck (benches/calibrate.sp through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) and the model's calibration, fitted in the same run, and prints code_diff and amp_error_pct | CI check of commit e1124db: rows model_code_diff (0 at ss_cold and ss_hot) and model_amp_error (+1.3%, +4.7%) met |
| R17 the tail current has no probe on the drawn core | dac_headroom and ith_ac instantiate munco_core and read the tail current as the core's vdd current at code c less that at code 0, en high, in one run; their headers say so; the DAC's mismatch bench dac_mm is a schematic bench of munco_dac and says so | dac_headroom and ith_ac gave the same figures through the ports as through the old inner probe on the schematic (within 0.004 in ratio, 0.01 µA in Ith: `signoff sim` at ss_cold, ss_hot, tt, commit 8c982bd); on the extracted core 1.045, 1.064, 1.094 at codes 8, 16, 31 (dac_headroom, ss_cold, CI check of commit 1240220; the run's cells.spice is the extracted munco_core) |
| R18 the pending list saves no CI time | the supply ends are own rows of calibrate in CI: cal_cycles_, cal_amp_min_, cal_amp_max_ × ss_hot_1v98, ss_cold_1v98, ff_cold_1v62; one CI budget, 75 min on 8 cores | on the extracted core, 43 cycles each: ss_hot on 1.98 V 268.1–279.9 mV, ss_cold on 1.98 V 240.3–242.4 mV, ff_cold on 1.62 V 272.5–275.7 mV; all nine rows met (CI check of commit 1240220); bench times in R14 |
| R19 the hardened netlist is out of the RTL bench's reach | the command bench logic_flow (flow/run_flow.sh) runs munco_cal through the OpenROAD flow in its own run folder and then the FSM's Icarus bench on that run's final netlist (6_final.v, sky130_fd_sc_hd models, unit delay 0.1 ns: design note 33); logic_reset stays the RTL bench | CI check of commit e1124db: flow_failures 0 (routed DRC, antenna, KLayout DRC with the front-end rules), setup slack 156.5 ns, hold slack 0.237 ns, no violation, gate_failures 0 (57 of 57 cases) |
| R20 the main command fails on a fresh machine | the Makefile makes one venv under build/ (stamp file) for `make typ`, `make test` and .ci/run; `make typ` plots to build/calibrate_typ.png; `make docs-plots` alone writes docs/ | a fresh clone with an empty HOME: `make typ` exited 0 in 5 min 13 s and `git status --porcelain` was empty (commit ed831c5, before the drawn core); again on a fresh clone of commit defdeb6 with an empty HOME, where `make typ` also builds the core's GDS and extracted netlist under build/: exit 0, `git status --porcelain` empty, code 12, 278–284 mV; a fresh clone of commit e1124db (the model issue) with an empty HOME: `make typ` exited 0 in 6 min 4 s, code 12, 278.1–283.6 mV, and `git status --short` was empty; a fresh clone of commit 0f8d449 (issue 16) with an empty HOME: `make typ` exited 0 in 4 min 52 s (the review's fresh clone of 9e74374: 17 min 14 s), code 11, 249.2–254.6 mV, and `git status --short` was empty |
| R21 the threshold is the typical corner's | the threshold moved to 29 mV (benches/vthr.spice, design note 31): every corner's trip about 5% or more from the nearest code's amplitude in its calibration, the yield's worst corner (ss_cold) raised from about 138 to 145 mV; the yield (bench yield) measures the comparator's, detector's and DAC's spread at its corner with its own seeds and draws 500 samples from it; the detector's spread that the yield assumed is bounded by own rows (envdet_mm_sigma_ss_cold ≤ 3.89 mV, envdet_mm_sigma_ss_hot ≤ 3.41 mV) | CI check of commit e1124db: yield 100% at ss_cold and ss_hot (worst hold 209.2 and 238.7 mV, final codes 10–12 and 13–15, every sample at least three codes above its threshold code); σ used: comparator 3.54 / 3.67 mV, detector 3.89 / 3.41 mV, DAC bits 0.86–1.83%; measured by envdet_mm 2.86 / 2.89 mV, comparator 3.03 / 2.88 mV (own rows); the tt envdet_mm sigma rows stay recorded with no bound |
| R22 size comments that don't match their devices | each size comment read against its device in analog/munco_vco, munco_vref, munco_trim, munco_dac (reading) | munco_dac's header rewritten with the DAC (unit 24/2 µm, 48 µm²; XMC 32/1 µm in 8 fingers); munco_vref's mirror, the varactors, the coupling and fixed MIMs stated at their sizes; the drawn finger counts of XMC and XMN1 written into the schematic |
| R23 a MIM larger than the kit draws | munco_vco's coupling MIMs are four 26.5 µm units a side in schematic and layout; every MIM of the core is at most 26.5 µm | DRC (Magic and KLayout) and LVS of the drawn core pass (`signoff run signoff/core.toml`) |
| R8 carried: DAC headroom at ss_cold and 1.5 V | the DAC's reference unit at the tail's level (design notes 19); the PMOS pair's forward body bias (design notes 21); dac_headroom at ss_cold; dac_mm (monotonic in every sample) | on the schematic (`signoff sim dac_headroom --corner ss_cold`, commit 490b02a, before the body bias): 1.013, 1.045, 1.085 at codes 8, 16, 31; dac_mm: least step 5.42 µA over 50 samples (own row dac_monotonic, met), LSB σ 0.087 µA, greatest DNL 0.17 LSB (CI check of commit 1240220; signoff's table shows sample 1's DNL, 0.065, as the row's value, since a stretch row with no statistic has no worst). The 1.5 V stretch calibrates at every corner on the schematic (design notes 21) |

## The model issue's own checks

| item | test or run | result now |
|---|---|---|
| calibrate's tank noise sized from .noise (architecture, calibrate row) | bench tank_noise: .noise of the tank's short-circuit current at every corner; calibrate's trrandom from benches/tank_noise.spice (gn_tank = 1.34 mS) at its own temperature; own row noise_sizing (0.7–1.4) | CI check of commit e1124db: 1.03, 0.98, 1.17, 0.86 at tt, ss_cold, ss_hot, ff_cold |
| the poly resistors make noise (toolchain notes) | bench tank_noise: one res_high_po_0p35 of 100 µm alone against 4kT/R; own row poly_res_noise (0.9–1.1) | 1.000 at every corner (same check) |
| the model's threshold row catches a wrong model | planted fault model_gm_high (tests/faults/model_gm_high.patch: Gm0 1.3 times the fitted law in the Verilog-A only) must fail ith_error | caught: CI checks of commits 6926fff and e1124db, faults 2 of 2 |
| the yield's samples in one process (review R14) | one small ngspice process a sample instead (design note 38) | open: signoff/pending yield_one_process |

## Third review: the carrier read right and held steady (R24–R28, issue 11)

Figures from the CI check of commit 104762c (`bash .ci/run` on a clean clone, 2026-12-23) on
the extracted core with the redrawn munco_vref, unless a row names another run. That check did
not end green: its fsk runs stopped and push's rows were refused (see the README's Results);
both decks were mended after it, and the final check is the one that runs on submission.

| finding | test or run | result now |
|---|---|---|
| R24 the carrier benches leave the detector off the tank | tune, vtune_sweep and ith_ac carry munco_envdet on the tank, off as after done (rst and en low); core.toml keeps the core alone in its own deck core_cv; fsk carries the whole munco_tx; push carries the detector; tank_noise keeps the core alone, as its existing figures were fitted (written in its header) | with the detector, at ss_hot on 1.98 V and 46.06 nH, reach 9.436 MHz against 9.908 MHz without it, the carriers 0.33–0.58 MHz lower (tune, branch benches at commit 04231fd) |
| R25 the tune bench reads the carrier before the varactor bias has settled | tune: one transient from the operating point (no .ic, no uic) with a 0.45 ns differential kick; every trim code at 1.5 V and at 0.3 V, each in slots set from 100 ns carrier traces; each reading in two windows of 20 periods 250 ns apart, their greatest difference printed (settle_khz, own rows tune_settle, tune_settle_ss_hot_1v98, tune_settle_ff_cold_1v62, at most 100 kHz); the trapezoidal rule's warping corrected (design note 49). calibrate and fsk start from the operating point too (no .ic) | settle_khz 6.1–15.2 kHz over all twelve runs; reach_mhz 9.26–13.04 MHz at the four corners and both coil ends, 9.44 / 11.55 MHz at ss_hot on 1.98 V, 9.98 / 9.79 MHz at ff_cold on 1.62 V; least overlap 12.9 MHz (ss_hot) to 19.1 MHz (ff_cold). The 3 MHz goal is met everywhere and tune_goal_3mhz left signoff/pending |
| R26 the supply pushes the carrier through the varactor bias | munco_vref redesigned: vvar = v(ibias) + Vgs of an lvt diode, held by a low-dropout loop, lvt varactors (design note 43); bench push: the oscillating carrier at vdd ± 50 mV about 1.62 and 1.98 V, Vtune 0.9 V, code 12, detector on; own rows push_1v62, push_1v98 (±5 MHz/V); vtune_sweep's rows varactor_mid_1v62 and _1v98 | the C-V middle 0.875 (tt), 0.918 (ss_cold), 0.888 (ss_hot), 0.870 V (ff_cold), the same within 1 mV at 1.62 and 1.98 V; pushing: see the transmit-state table below |
| R27 the carrier slides for microseconds after each common-mode step | vvar driven by the loop; bench fsk: the carrier every microsecond for 10 µs after done and for 4 µs after en rises, settling to within 100 kHz of the last reading (own rows fsk_settle_done, fsk_settle_en, at most 2 µs), the hold's drift (fsk_hold_drift, ±10%) | after done: met; after en: not met at three corners after three attempts (signoff/pending fsk_settle_en, design note 45); figures below |
| R28 the phase-noise estimate leaves out the varactor bias | tank_noise: .noise of the gates' common mode, 1 kHz–1 MHz, times the large-signal KVCO at 0.9 V measured in the same bench (code 12, oscillating, ±50 mV), L = (K·vn)²/(2Δf²), beside the tank's term; own row gate_margin_100k (at least 6 dB) | vn at 100 kHz 244 / 201 / 306 / 194 nV/√Hz and K 59.3 / 66.6 / 43.7 / 75.0 MHz/V (tt / ss_cold / ss_hot / ff_cold): the gates' term −79.8 / −80.5 / −80.5 / −79.8 dBc/Hz at 100 kHz against the tank's −105.8 / −107.4 / −105.8 / −105.3: margin −26.0 / −27.0 / −25.3 / −25.6 dB, not met after three attempts (signoff/pending gate_margin_100k, design note 44) |
| R29 (part): the n-well's PNP conducts only while the bias is on | munco_vref's en switch XSW in vnw's mirror: en low lets vnw rise to vdd | drawn and extracted (core sign-off passes); the idle and sleep benches are the next issue's |

### The transmit state (bench fsk and push, own rows)

Rows at all four corners on the extracted core. fsk: `signoff run signoff/munco.toml` at commit
aba6617 (the fsk deck of this commit; calibrate then without its noise fix, design note 48);
push: `signoff sim signoff/munco.toml push --corner C` at commit 26d6c75 (branch fsk, the same
circuits).

| figure | tt | ss_cold | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| calibrated code (fsk) | 11 | 11 | 14 | 10 | |
| large-signal KVCO at 0.9 V (MHz/V) | 60.9 | 63.1 | 42.1 | 81.7 | recorded |
| amplitude over Vtune 0.3–1.5 V (mV) | 206.5–277.2 | 199.7–261.3 | 234.6–304.6 | 235.2–307.6 | 150–600, met |
| hold drift, last µs against first, 10 µs (%) | −0.09 | +0.11 | −0.27 | −0.33 | ±10, met |
| settling to 100 kHz after done (µs) | 0.1 | 1.4 | 1.1 | 1.5 | ≤ 2, met |
| settling to 100 kHz after en rises (µs) | 2.3 | 2.9 | 2.2 | 2.0 | ≤ 2, not met (pending) |
| pushing at 1.62 / 1.98 V, oscillating (MHz/V) | 0.60 / 0.47 | 1.67 / 0.71 | 0.55 / 0.42 | 0.63 / 0.48 | ±5, met |
| pushing, small-signal, printed beside it (MHz/V) | 0.21 / 0.20 | −0.06 / 0.19 | 0.22 / 0.20 | 0.15 / 0.18 | not used (disagrees by 52–104%) |

Before the redesign (branch fsk on the first cut's munco_vref): settling after done 4.3 and
7.3 µs and after en 4 and 3 µs at tt and ff_cold, the carrier sliding 0.45 and 1.64 MHz over the
hold; pushing (small-signal) −49.5/−8.6 (tt), −53.2/−13.5 (ss_cold), −37.8/−11.4 (ss_hot) and
−31.5/−13.3 MHz/V (ff_cold).

### The references' current and power

munco_vref draws 2.4–2.7 µA beside the 6 µA bias (an .op of the extracted core at code 0, en
high, each corner: the core's vdd current less 6 µA; 2.56 µA at tt), against the first cut's
10 µA and the issue's 3 µA. Supply power after calibration at tt: 160.0 µW (calibrate, the CI
check above), against 174.9 µW before and the goal of 160 µW.

### The issue's repairs and CI time (parts 4, 5)

| item | test or run | result now |
|---|---|---|
| the yield's one process (review R14) | the plan takes one small ngspice process a sample as the design (architecture, Model section); README says so | yield_one_process left signoff/pending; design note 38 stays |
| model/ith.py writes the model's card twice; names the threshold of the last run | ith.py takes its parameters and the one munco_vco card from model/calib.py; the model's threshold is the middle of the last bisection interval | ith_error_pct moved by at most 0.09 points (branch citime) |
| model/calib.py's many-sample machinery | one parameter set a deck, plain figure names | yield 100% / 100% at ss_cold / ss_hot (branch citime and this CI check) |
| fit_det's det_v0 at its bound | the fit reads the detector's release from 215 ns (design note 52) | det_v0 −137 to −289 mV, inside its bounds |
| CI CPU (at most 180 minutes) and wall time (at most 75 minutes on 8 cores) | the transient benches' steps measured against their figures (design note 51); this issue's benches at 63.3–80 ps with the trapezoidal correction | a full `signoff run signoff/munco.toml` of commit aba6617 on a machine shared with three other simulation jobs: 218.5 CPU-minutes (user) and 41 min wall, over the 180-minute budget under that load (the branch citime alone, before this issue's benches: 102 CPU-minutes); `bash .ci/run` on a clean clone of commit 104762c: 330.6 CPU-minutes (user) and 52 min 18 s wall on 8 cores, the machine otherwise idle but for one short signoff run; over the budget, and a 2-core machine would need about 165 min, over CI's 120. Bench times a run (wall, shared machine): calibrate 133 s at 63.4 ps (was 262–272 s), tune 125–177 s, fsk 7–8 min, push 163–185 s, tank_noise 68–86 s, offset 2.8–4.2 s a sample, envdet_mm about 1.3 s a sample, detcmp 64 s, cmp_cm 27–35 s. The CPU budget is not met: written down here and in signoff/pending (ci_cpu) |

## Fourth review: CI on a small machine (R32, R33, issue 16)

Figures from the CI check of commit 0f8d449 (`bash .ci/run` on a clean clone with an empty HOME,
8 cores, 2026-12-24) unless a row names another run.

| finding | test or run | result now |
|---|---|---|
| R32 the tank-noise source's breakpoints dominate CI's cost | one source for calibrate and fsk, munco_tank_noise (benches/tank_noise.spice): a zero-order hold of 0.9968427 ns, ten times longer than 0.0997 ns, no update within 1.6e-14 s of a multiple of 0.5 ns over 30 µs, its sinc² loss at 433.92 MHz (−2.86 dB) put back in sigma; tank_noise's in_ratio takes the source's density at each corner's own carrier (row noise_sizing); calibrate at tt with both sources, one run each (design note 54); fsk with the new source at every corner | noise_sizing 1.01 / 1.02 / 1.21 / 0.79 (tt / ss_cold / ss_hot / ff_cold), within 1.5 dB of .noise. calibrate at tt: 0.0997 ns step code 12, 43 cycles, 280.0–285.6 mV, 160.0 µW, start-up 93.4 ns, 421 s of CPU; 0.9968 ns step code 11, 43 cycles, 249.2–254.6 mV, 147.9 µW, 128.5 ns, 177 s (`signoff sim` at tt, 1.8 V, 27 C; the code differs at tt's knife-edge trial, code 9, which the noise's realisation decides). fsk runs with tank noise at all four corners (fsk_tank_noise left signoff/pending); its carrier window after en had read nothing because the measure predicted its period count from ten periods of a sliding carrier: the count is now exact (design note 56) |
| R33 planted faults in the layout and in the logic are missing | four faults, each a patch that signoff applies to a copy, its first lines saying it is a deliberate test bug: q_stuck_low (munco_tx: q tied to vss; fails = spec:cal_cycles_ff_cold_1v62, one calibrate run where it was four), model_gm_high (the Verilog-A's Gm0 1.3 times the fitted law; fails = spec:ith_error_ss_hot, an own row of the locked ith_error's figure at one corner, one model run where it was four), final_code_carry (rtl/munco_cal.sv: the final code's sum r_new + 3 five bits wide, so the code wraps at the top instead of saturating; fails = spec:logic_failures, a run of a few seconds), pair_pattern_slip (layout/munco_core.tcl: one finger pair of the NMOS pair's interdigitation pattern given to the wrong device; core.toml, fails = lvs) | pair_pattern_slip caught by the core's LVS (XMN1 W = 30 against 36 µm, XMN2 42 against 36) in the CI checks of commits 6dc88e1, c635738 and 0f8d449; q_stuck_low caught in all three; final_code_carry: in the check of 6dc88e1 the bench's command exited non-zero with the fault (4 of 57 cases failed), which signoff counts as no value, not as a catch (design note 57); with `make logic-bench` it was caught in the checks of c635738 and 0f8d449; model_gm_high caught at four corners in the checks of 6dc88e1 and c635738 and at ss_hot alone in that of 0f8d449. Faults in the check of 0f8d449: 3 of 3 caught in munco.toml, 1 of 1 in core.toml |
| CI on a small machine (at most 180 CPU-minutes and 45 minutes on 8 cores) | the steps of note 54 and 55; the project's longest runs listed first among its own rows; each run's CPU below | `bash .ci/run` on a clean clone, 8 cores, CPU-minutes (user) and minutes wall: the review's check of 9e74374 570 and 84; commit 6dc88e1 163.7 and 25.1 (red: the logic fault, design note 57); commit c635738 180.3 and 26.6 (green; the same benches, the machine 10% slower that hour, design note 55); commit 0f8d449, with model_gm_high aimed at one corner: 180.4 and 27.3; commit 53e823f (the issue's last check, `time bash .ci/run` in a fresh clone beside the project; comments and docs beyond 0f8d449): 193.3 and 29.1, green, its benches' run folders 187 minutes in all against 162 in the check of 6dc88e1, every figure the same but model_cal's amplitude errors (design note 58). The wall budget is met; the CPU budget is met only in the fastest of the three checks, and ci_cpu stays on signoff/pending with these figures: this machine's speed moved by about 28% within the session (one 3 µs slice of calibrate: 41.5 s of CPU at 01:50, 53.0 s at 04:48), and the three attempts of design note 55 are recorded. The next issues' benches must come with cuts of their own |

Each bench's runs in the CI check of commit 6dc88e1: the minutes from each run folder's first to
its last file, eight runs side by side, so a little above each run's own CPU (one run of
calibrate alone at tt: 177 s of CPU against 198 s here).

| bench | runs | minutes, all runs | a run (s) |
|---|---|---|---|
| calibrate | 11 | 36.3 | 198 |
| tune | 12 | 29.8 | 149 |
| fsk | 4 | 29.1 | 437 |
| model_cal | 4 | 16.6 | 249 |
| yield | 2 | 10.3 | 309 |
| push | 4 | 9.8 | 148 |
| model | 4 | 7.3 | 110 |
| offset | 150 | 6.8 | 2.7 |
| tank_noise | 4 | 4.3 | 65 |
| envdet_mm | 150 | 3.1 | 1.2 |
| logic_flow | 1 | 2.9 | 174 |
| cmp_cm, envdet_curve, detcmp, vtune_sweep, dac_headroom, dac_mm, fsm_cosim, logic_reset | 74 | 5.4 | |
| faults (q_stuck_low, model_gm_high, final_code_carry; in parallel) | | 3.7 wall | |
| the core's sign-off (signoff/core.toml: DRC, LVS, extraction, core_cv, its fault) | | 1.3 CPU (76 s) | |

## Fifth review: the varactors as specified, quiet and stable (R34–R45, issue 17)

Figures from the CI check of commit 142487b (`bash .ci/run` in a fresh clone beside the project
with an empty HOME, 8 cores, 2026-12-24: SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for
signoff/munco.toml with 61 of 64 rows met and only gate_margin_100k, kvco_09 and vref_loop_pm
open, each on signoff/pending; the four planted faults caught) on the extracted core, unless a
row names another run.

| finding | test or run | result now |
|---|---|---|
| R34 munco_vref's loop has no stability bench | munco_vref rebuilt without a loop: vch = vm − Vgs(XMR), a replica source follower on 1.2 µA, vm = Im·RM + Vgs(XMD) (design note 59) | no feedback amplifier is left in the bias, so there is no loop to show stable; vref_loop_pm has no bench and stays on signoff/pending until the lock withdraws it. The channels settle with a time constant of about 0.5 µs (the carrier every 0.25 µs through a Vtune step in a one-off deck, schematic core, tt; steps below) |
| R35 the bias noise is white: current is the lever | tank_noise: .noise of the varactors' control voltage with the data source noiseless, and each device's share (schematic .noise listing at tt, note 61) | 90.8–99.9 nV/√Hz at 100 kHz over the corners (244–306 nV/√Hz on the gates of issue 11); the shares at tt: vm's mirror 66 nV, XMF through XMR's 1/gm 40, the tank's common mode (vnw's mirror 30, the DAC's reference 17), XMR 29, the PMOS mirror 27 + 27, the data source 13, RM 12, each 30 kΩ 11. Both references draw 2.9 µA (budget 3 µA) |
| R36 the resistors' share | the channel resistors at 30 kΩ (5% of the tank's loss is 25 kΩ behind the MIM's divider); tank loss in tank_noise | 11 nV/√Hz each at the control voltage (tt); the tank's Rp with the tail off 2131–2577 Ω over the corners |
| R37 KVCO's peak two to three times its mean | fsk's walk at the calibrated code, |K| over five Vtune intervals (row kvco_ratio); vtune_sweep's small-signal curve | greatest over least |K| 8.97 / 22.81 / 4.54 / 16.94 (tt / ss_cold / ss_hot / ff_cold); segments staggered on one tap were not built (note 61: length staggers the middles by at most 0.17 V; taps of their own, R43) |
| R38 Vtune and the FSM's outputs from ideal sources | every bench drives Vtune through 10 kΩ (rvt); munco_tx passes d4..d0, det_rst, cmp_clk and det_en through kit inverters (sky130_fd_sc_hd inv_1, inv_2) behind inverting bridges and en through buf_2 (design note 63); tank_noise's data-source term and FM sensitivity (rows phase_noise_src_100k, fm_sensitivity_100k) | calibrate and fsk run with the drivers at every corner (all their rows met); the source's term −110.4 to −113.2 dBc/Hz at 100 kHz; FM sensitivity −131.5 to −136.6 dBc/Hz at 100 kHz for 1 nV/√Hz on Vtune; the drivers cost calibrate 236 s of CPU against 182 s with ideal bridges (tt, one run each) |
| R39 nfet_01v8, not lvt | munco_vco: nfet_01v8 24 × 5/0.5 µm a side, gates on vtune, channels MIM-coupled and biased at vch; vtune_sweep at every corner and supply end (rows varactor_mid, _1v62, _1v98), core_cv on the drawn core | C–V middle 0.868–0.948 V over the four corners and both supply ends (vtune_sweep); core_varactor_mid met; vch 0.31–0.40 V (tank_noise's operating point) |
| R40 fast supply steps push the carrier | steps: a +50 mV, 20 ns supply step at Vtune 0.9 V, code 12 (rows supply_step_peak, supply_step_settle, recorded); push (rows push_1v62, push_1v98) | peak deviation +1.41 / +1.66 / +1.14 / +1.75 MHz, within 100 kHz after 1.5 / 1.6 / 1.6 / 1.3 µs (−2.4 to −2.6 MHz and 2.3–2.5 µs at the review); pushing at 1.62 / 1.98 V: 2.92 / 2.50, 4.68 / 2.95, 2.32 / 1.96, 3.74 / 3.23 MHz/V, met (0.4–1.7 before: the channel's common mode now follows the tank's through the MIMs) |
| R41 the reversed tuning direction | tune takes each code's lower and higher reading; vtune_sweep and core_cv find the middle either way; every KVCO figure is |K| | reach, worse coil end: 2.39 / 3.74 / 1.85 / 5.83 MHz (tt / ss_cold / ss_hot / ff_cold), 2.21 at ss_hot on 1.98 V, 5.56 at ff_cold on 1.62 V; least overlap of neighbouring codes 1.99–5.74 MHz |
| R42 the FM margin fixes KVCO at mid-Vtune | rows kvco_09 (fsk) and gate_margin_100k (tank_noise); design note 61 | |K| at 0.9 V 28.6 / 31.4 / 20.0 / 39.0 MHz/V against 15: not met; the bias's term 9.3–13.8 dB over the tank's against 6 dB under: not met (25.3–27.0 dB over before); both on signoff/pending after three recorded attempts |
| R43 a tap per segment multiplies loss or noise | one shared channel tap, one segment (note 61) | no segments: the length stagger the device allows is at most 0.17 V |
| R44 a span of 1.3 steps gives 1.6 MHz of reach | the varactor sized at the worst corner for the locked reach; tune at every corner and coil end | span inside 0.3–1.5 V 3.1–3.7% of f (vtune_sweep, small-signal); reach at least 1.85 MHz (ss_hot, 46.06 nH), under the 3 MHz goal at ss_hot and tt, traded against the FM budget in note 61 |
| R45 a channel near ground conducts at 125 C | vch ≥ 0.2 V; MIM at 5.5 × the varactor's Cmax with its junction; an n-well guard ring on vdd beside the PMOS pair (layout); chan_low at ss_hot on 1.98 V through en's edge and a 1.5 → 0.3 V data edge at code 18, two codes above the calibrated one (row chan_low, design note 62) | vch 0.31–0.40 V; lowest channel point −0.145 V (en's edge; the data edge +0.168 V), met against −0.3 V; at code 31 (770 mV, no calibrated hold) it reached −0.534 V on the schematic |
| Settling after en and after done (R27, carried over) | fsk (rows fsk_settle_en, fsk_settle_done) | after en 1.7 / 1.4 / 1.9 / 1.4 µs (2.0–3.1 before), met; fsk_settle_en left signoff/pending; after done 0 µs at every corner |
| A Vtune step (issue 17 part 5) | steps: Vtune 0.9 → 1.2 V, 100 ns edge at the 10 kΩ source (row vstep_settle) | the carrier 2 µs after the step within −0.03 to −0.20% of its final change, met (limit ±1%) |
| CI on a small machine | the whole `.ci/run`; each bench's run folders (minutes from each run folder's first to its last file, eight runs side by side) | 170.1 CPU-minutes (user) and 25.9 minutes wall, against 180 and 45: met in this check, and ci_cpu left signoff/pending; the check of commit dda2c73 (this issue's docs, plots and pending beyond 142487b; the same verdicts, faults 3 of 3 and 1 of 1) took 168.4 and 25.7, and the issue's last check, of commit 17be536 (comments beyond dda2c73; `time bash .ci/run` in a fresh clone, the same verdicts and faults), 179.2 and 27.1: under the line by under a minute. The same benches took 168–179 CPU-minutes in these three checks, as the machine's speed moved, so the budget holds with no margin, and the next issues' benches must bring cuts of their own. The earlier checks of issue 16 spread from 164 to 193 CPU-minutes with the same benches as this machine's speed moved (design note 55), so one check is one sample. The issue's own cost: the drivers (+54 s a calibrate run), steps and chan_low; its cuts: tune's first slots (4.5 and 3.5 µs to 3.0 and 2.5), push's and tank_noise's transients (5.55 to 4.05 µs), which the channel bias's faster settling allows |

Each bench's runs in the CI check of commit 142487b:

| bench | runs | minutes, all runs | a run (s) |
|---|---|---|---|
| calibrate | 11 | 39.2 | 214 |
| fsk | 4 | 36.3 | 544 |
| tune | 12 | 23.5 | 118 |
| model_cal | 4 | 19.7 | 296 |
| yield | 2 | 8.5 | 256 |
| push | 4 | 7.4 | 111 |
| model | 4 | 6.6 | 99 |
| offset | 150 | 6.1 | 2.5 |
| steps | 4 | 3.9 | 59 |
| tank_noise | 4 | 3.2 | 48 |
| envdet_mm | 150 | 2.9 | 1.2 |
| logic_flow | 1 | 2.5 | 149 |
| cmp_cm, envdet_curve, detcmp, vtune_sweep, chan_low, dac_headroom, dac_mm, fsm_cosim, logic_reset | 75 | 5.3 | |
| all run folders | | 165.4 | |

## Sixth review: the detector and comparator drawn, idle and sleep (R29, issue 12)

Figures from the CI check of commit b82becf (`bash .ci/run` in a fresh clone beside the project
with an empty HOME, 8 cores, 2026-12-24): SIGNOFF PASS for signoff/core.toml, envdet.toml and
cmp.toml; SIGNOFF FAIL for signoff/munco.toml with 61 of 66 rows met, the four planted faults
caught (3 of 3 and 1 of 1). Of the five misses three were on signoff/pending (gate_margin_100k,
kvco_09, vref_loop_pm) and two were new: fsk_settle_en and envdet_mm_sigma_ss_hot, now on
signoff/pending with ci_cpu. The issue is not finished: these three are open.

| finding or part | test or run | result now |
|---|---|---|
| the detector drawn (architecture, "Drawn detector and comparator") | layout/munco_envdet.tcl; `signoff run signoff/envdet.toml`: Magic and KLayout DRC, LVS, C-only extraction, area, envdet_cin_drawn on envdet_curve | SIGNOFF PASS; 59.7 × 46 µm, 2746.7 µm² (≤ 3600); 18.5–19.5 fF into a tank side at the four corners (≤ 20); the p-well to deep n-well junction extracted as 3.9 fF a hold node (no device; the schematic's comment says so); design note 65 |
| the comparator drawn | layout/munco_cmp.tcl; `signoff run signoff/cmp.toml`: the same checks, cmp_offset_sys on offset without mismatch at 1.62 V | SIGNOFF PASS; 38.7 × 33.1 µm, 1281.2 µm² (≤ 1600); systematic offset −0.27 to −0.35 mV at the four corners; x and y's wiring 11.35 and 11.25 fF; design note 66 |
| the comparator's mismatch on the drawn cell (per-finger draws) | offset, 50 samples at tt, ss_cold, ss_hot on 1.62 V, signoff's extraction (every finger its own instance) | σ 3.03 / 3.19 / 3.11 mV (≤ 8; own row cmp_offset_sigma_drawn ≤ 4 met at tt), mean −0.52 mV (own row cmp_offset_mean_drawn, ±2, met) |
| the detector's mismatch on the drawn cell | envdet_mm, 50 samples | σ(env − rep) 3.38 mV at ss_cold (≤ 3.89, met) and 3.416 mV at ss_hot (≤ 3.41, **not met**, on signoff/pending) |
| detcmp_trip re-checked (R15, R21) | detcmp at tt on the drawn cells | 156.06 mV against the 156.8 mV trip point, within ±10%: the threshold stays at 29 mV |
| calibrate "extracted" | each run's cells.spice: munco_core (merged fingers), munco_envdet and munco_cmp (signoff's extraction), the kit's inv_1, inv_2, buf_2 (parasitics = "c") | signoff prints "Configured netlists", no cell as schematic; calibrate at tt: 43 cycles, code 13, 237.6–241.5 mV, 172.3 µW, start-up 37.3 ns |
| R29 idle and sleep | bench standby (munco_tx, en and rst_n low, clock stopped; idle with the 6 µA bias on, sleep with it off; the vdd current from a 10 µs transient); logic_flow's report_power at the kit's Liberty | transistors: idle 8.00 µA (ss_hot) and 8.83 µA (ff, 125 C, 1.98 V), sleep 0.028 and 0.75 µA; the FSM's cells 0.57 µA (ss 1.60 V 100 C), 0.89 µA (ff 1.95 V 100 C), about 3.7 µA at 125 C (Arrhenius through tt's 25 and 100 C, an estimate); the PNP: the n-well is released (0.04 mV of forward bias), so about 0.04 nA by the deck's scaling of munco_vref's 1 µA. Sums at ff, 125 C, 1.98 V: idle about 12.5 µA against the goal of 10 (the 6 µA bias input is most of it), sleep about 4.4 µA against 5. The first run found the comparator's SR latch balanced at its operating point, 16 µA (design note 64; mended) |
| fsk_settle_en | fsk at the four corners | 1.4 / 1.4 / 2.2 / 1.6 µs (≤ 2): **not met** at ss_hot (1.9 µs with the schematic cells); on signoff/pending, not traced |
| CI on a small machine | the whole `.ci/run`; run folders' minutes | 205.0 CPU-minutes and 32.1 minutes wall (≤ 180 and 45): **not met**; calibrate 50.5 minutes for 11 runs and fsk 47.5 for 4, about 30% more a run with the three extracted cells; model_cal's two recorded corners cut (design notes, signoff/pending ci_cpu) |
| a helper's observation on the sign-off's DRC | a copy of layout/munco_envdet.tcl with the p-well openings 0.1 µm inside the followers' p-tap ring, `signoff run signoff/envdet.toml --only drc` | passed: the p-tap then overlaps the n-well, which the spacing rule diff/tap.11 (0.13 µm) does not measure. Not known to be a fault of the sign-off (an overlap makes a p+ in n-well); the drawn layout keeps 0.3 µm. LVS of that copy was not run |
| kept code, reach, start-up (issue 24) | words: rst_n, en; reach at tail code 20; start-up after 0.5 µs en low | one-off extracted runs: cold-found codes run hot on 1.62 V: 52–132 mV; ss_cold reach 1.1 MHz less at code 13 |

Each bench's run folders in that check (minutes from each run folder's first to its last file,
eight runs side by side): calibrate 11 runs 50.5, fsk 4 47.5, tune 12 25.3, yield 2 12.7,
model_cal 2 11.7, push 4 8.4, offset 150 8.2, model 4 7.7, steps 4 5.8, envdet_mm 150 4.0,
tank_noise 4 3.1, envdet_curve 4 2.9, logic_flow 1 2.5, cmp_cm 4 2.1, detcmp 1 1.4, the rest
under 0.5 each.

The check of commit 80adbb3 (signoff/pending with the three open items; `time bash .ci/run` in a
fresh clone, empty HOME, 8 cores): exit 0 ("ci: done"), SIGNOFF PASS for core, envdet and cmp,
SIGNOFF OPEN for munco with only the items of signoff/pending, the faults caught (3 of 3, 1 of
1); 219.8 CPU-minutes (user) and 35.1 minutes wall, with one extra calibrate run of about 5
CPU-minutes beside it on the machine. CI is over its CPU budget (ci_cpu open).

The check of commit 95bf093 (issue 24, documents only beyond 5d07aa9; `time bash .ci/run` in a
fresh clone, empty HOME, 8 cores, 2026-12-25, nothing else running): exit 0 ("ci: done"),
SIGNOFF PASS for core, envdet and cmp, SIGNOFF OPEN for munco with 61 of 66 rows met and only
the items of signoff/pending open, the faults caught (3 of 3, 1 of 1); 219.9 CPU-minutes (user)
and 34.3 minutes wall. CI is still over its CPU budget of 180 (ci_cpu open); the wall time is
under 45. The check of commit d4993f3 (that paragraph and signoff/pending's text beyond 95bf093;
`time bash .ci/run` in a fresh clone, 2026-12-25): the same verdicts, the same five rows open
and the faults caught; 227.4 CPU-minutes (user) and 35.2 minutes wall. Over 180 CPU-minutes
a 2-core machine would not land it inside CI's 120 minutes: ci_cpu stays open.
