# munco review table

Each finding of the design review of the plan (R1–R14), and each case of the second review,
with the test or run in this project that covers it and what that run shows now. Benches run
with `signoff sim signoff/munco.toml BENCH --corner C`; the whole set runs in CI through
`signoff run signoff/munco.toml`. Figures below name their bench and corner; they were taken
on the schematic (no drawn core yet). Where a finding waits for a later issue, the row says so
and the item stands on signoff/pending.

## First review (R1–R14)

| finding | test or run | result now |
|---|---|---|
| R1 varactor biased by the tank common mode | munco_vref (vvar = I·R + Vgs of a threshold-tracking diode) and the MIM-coupled varactors of munco_vco; bench `vtune_sweep` (carrier against Vtune 0–1.8 V at trim 3, small-signal, every corner) and `tune` | C–V middle at Vtune 0.92 V (tt), 0.81 V (ss_cold), 0.89 V (ss_hot), 0.82 V (ff_cold), and 1.09 V at ss_hot on 1.98 V, 0.76 V at ff_cold on 1.62 V; span inside 0.3–1.5 V 4.7–5.4% of f (vtune_sweep, small-signal; own row varactor_mid, 0.7–1.1 V, met) (CI check of commit 0b2db68) |
| R2 trim steps against the varactor span | `tune` at every corner, both coil ends: f_lo_tK, f_hi_tK for every code and overlap_min_mhz | reach 7.8–10.7 MHz at the four corners, both coil ends; least overlap of neighbouring codes 8.0 MHz (ss_hot) to 13.0 MHz (ff_cold); every code's f_lo and f_hi printed (CI check of commit 0b2db68) |
| R3 detector and comparator common mode | PMOS-input comparator (pfet_01v8_lvt); thn = v(rep), thp = v(rep) + Vthr by E sources in every deck; bench `cmp_cm` (trip point against input common mode 0.1–0.9 V) and `offset` at the detector's common mode | trip point flat to 0.16 mV for 0.1–0.7 V at tt, ss_cold, ss_hot, ff_cold and tt 1.5 V; at 0.9 V no decision at ss_cold and at tt on 1.5 V. The detector's level in the whole circuit (calibrate's rep_mv at the last decision) is 0.27 V at ss_cold, 0.73 V at tt, 0.75 V at ss_hot and 0.80 V at ff_cold, where cmp_cm shows correct decisions at 0.9 V; the offset bench runs at 0.56 V, the level at tt on 1.62 V (CI check of commit 0b2db68) |
| R4 the detector's law is logarithmic | bench `envdet_curve`: env − rep against A = 50–300 mV, at tt, −40 C, 125 C, ss_cold, ss_hot, ff_cold | at A = 150 mV: 26.7 mV (tt), 30.1 mV (−40 C), 22.3 mV (125 C); fits nUt·ln I0(A/2nUt) within 1% with n = 1.65–2.00 per corner (envdet_curve at tt with --at temp=-40 and 125; the corner figures also in the CI check). The calibrate deck takes Vthr = 26.7 mV, the tt value for a 150 mV trip. The bench's tank common mode is vdd − 0.8 V at every corner; calibrate measures vdd − 0.62 V (tt), − 0.83 V (ss_cold), − 0.48 V (ss_hot), − 0.69 V (ff_cold); a 0.15 V shift moved the curve by under 1% except at 1.5 V |
| R5 done with the final code | munco_cal applies the final code on the edge that reads the last q and raises done one edge later; asserted by `logic_reset` (Icarus) and shown by `calibrate`'s amp_done_m400_mv / amp_done_p200_mv | logic_reset: 57 passed, 0 failed. calibrate: the peak 400 ns before done (last trial, its own code) is 106 mV at tt, 122 ss_cold, 159 ss_hot, 112 ff_cold; 200 ns after done it already equals the hold's (231, 222, 273, 238 mV) (CI check of commit 0b2db68) |
| R6 the 45-cycle budget and reset's phase | `logic_reset` sweeps rst_n's release over 16 phases of one period and counts as the deck does; `calibrate` releases rst_n at a falling clock edge and counts rising edges to done's | 43 edges at every phase (logic_reset); cycles = 43 (calibrate, tt) |
| R7 a failed calibration passes the rows | the deck prints no cycles figure when fail rises; planted fault tests/faults/q_stuck_low.patch (q tied low) with fails = "spec:cal_cycles"; `logic_reset` threshold 32 (nothing clears): fail with code 31 | fault q_stuck_low caught: cal_cycles fails at every corner (faults check of `signoff run`, 729 s); logic_reset: threshold 32 gives fail with code 31 |
| R8 DAC headroom at ss_cold and 1.5 V | bench `dac_headroom`: VCO with the DAC at codes 8, 16, 31, delivered current and tail voltage, at ss_cold 1.62 V and 1.5 V; the ith_ac, tune and calibrate benches drive the tail through munco_dac | own rows dac_ratio_c8, _c16, _c31 (at least 0.95, ss_cold). At 1.62 V: 0.90, 0.93, 0.97 of code × 6 µA with the tail at 126, 205, 403 mV; at 1.5 V: 0.60, 0.87, 0.94, code 8 does not start (tail 36 mV) (dac_headroom, ss_cold, both supplies). c8 and c16 miss and stand on signoff/pending; the DAC stays monotonic and calibration holds at ss_cold (code 12) |
| R9 tank loss beyond the coil | bench `ith_ac`: .ac of VCO, trim, DAC and coil, resonance and Re(Y) against code, trim 0 and 7, every corner; tune runs at code 20 from a 200 mV start | Rp_eff (code 0, trim 0 / 7): 2.92 / 2.09 kΩ at tt, 2.80 / 1.94 ss_cold, 2.71 / 1.85 ss_hot, 3.26 / 2.42 ff_cold; Ith (trim 0 / 7): 40 / 56 µA at tt, 32 / 47 ss_cold, 54 / 80 ss_hot, 30 / 40 ff_cold (ith_ac, every corner; not a row, figures recorded here). The plan expected 35–45 µA at tt and up to 70 µA at ss_hot; trim 7 at ss_hot needs 80 µA, code 14, well inside the DAC |
| R10 comparator kickback on rep | munco_envdet gives rep the same hold capacitor and bias as env; the comparator has a steady tail and integrating input stage; bench `detcmp` (detector + comparator on an ideal sine, trip amplitude by bisection, kick on the holds); `cmp_cm` kick on 1 pF holds | detcmp, tt: trip at 149.8 mV against 150 mV predicted, kick 21.5 µV; cmp_cm: 33–40 µV at every corner (budget 1 mV) |
| R11 yield rests on unchecked model parts | the model (issue 3) is not built | open: signoff/pending rows yield and ith_error, and the project's model rows |
| R12 benches that measure the wrong thing | power from the vdd source alone with the 6 µA bias on vdd; dac_bridge out_high = {vdd}; en gates the DAC's branches; no startup figure unless the tank is below 1 mV at the end of the enable-low window | power 155.3 µW at tt (vdd's source, bias included); tank at the end of the enable-low window 3.1 µV (tt) to 14.6 µV (ff_cold), so start-up is measured from a dead tank: 108–166 ns (CI check of commit 0b2db68) |
| R13 supply ends missing from the carrier row | own rows tune_reach_ss_hot_1v98 and tune_reach_ff_cold_1v62 (tune at ss_hot with vdd = 1.98 V and at ff_cold with 1.62 V) | tune_reach_ss_hot_1v98: 1.15 MHz (short coil), least overlap 1.4 MHz; tune_reach_ff_cold_1v62: 7.63 MHz (CI check of commit 0b2db68). This row found a real fault: before the fix the carrier fell between codes at ss_hot on 1.98 V (design notes, 16) |
| R14 CI time | calibrate at 31.7 ps steps, one ngspice process a run; the yield (later) in one process; run times below | whole `signoff run` 30.5 min on 8 cores (first full run); calibrate about 6.5 min a run alone and 11–13 min with eight in parallel (12.55 µs at 31.7 ps steps); tune 3.5–4 min a run (16 transients); offset 23 s a sample (50 samples); detcmp about 6 min; envdet_curve 40 s; cmp_cm 80 s; dac_headroom about 1.5 min; vtune_sweep, ith_ac and fsm_cosim about 10 s each; logic_reset a few seconds (times of `signoff sim` runs read off the wall clock, one run of each); the R7 fault 12 min (four calibrate runs). CI (.ci/run, a clean clone of commit 0b2db68 with an empty HOME): 35 min in all, signoff run's spec check 1250 s and faults 681 s |

## Second review (issue 4)

| case | test or run | result now |
|---|---|---|
| 1. rst_n released while en is low calibrates a dead oscillator | munco_cal has a synchronised en input: before done, en low holds the FSM at trial 0 (d = 0, detector off) and en falling restarts it; after done, en changes nothing. `logic_reset` cases: en rising 7 cycles after rst_n, en low throughout, en falling in trial 2, en falling between the final code and done, en falling after done; `calibrate` lowers and raises en after done and checks that the code holds | fixed: logic_reset 57 passed, 0 failed; calibrate keeps the code through en's fall and rise |

## Review of the first cut and of the plan for the drawn core (R15–R23, issue 6)

| finding | test or run | result now |
|---|---|---|
| R15 one threshold written in three decks | benches/vthr.spice holds the one `.param vthr` (26.7 mV, envdet_curve at tt: env − rep at a 150 mV peak); calibrate, offset, detcmp and cmp_cm include it | `grep -rn "param vthr" benches` shows the one definition; detcmp_trip 149.8 mV at tt (detcmp, tt, schematic of the detector and comparator, tank level 1.28 V); the threshold has not moved, so detcmp_trip stays centred on 150 mV |
| R16 the model-against-transistor rows compare two benches | the next issue (the model and its R11 command bench) | open: signoff/pending model |
| R17 the tail current has no probe on the drawn core | dac_headroom and ith_ac instantiate munco_core and read the tail current as the core's vdd current at code c less that at code 0, en high, in one run; their headers say so; the DAC's mismatch bench dac_mm is a schematic bench of munco_dac and says so | dac_headroom and ith_ac gave the same figures through the ports as through the old inner probe on the schematic (within 0.004 in ratio, 0.01 µA in Ith: `signoff sim` at ss_cold, ss_hot, tt, commit 8c982bd); the extracted figures are in the CI check below |
| R18 the pending list saves no CI time | the supply ends are own rows of calibrate in CI: cal_cycles_, cal_amp_min_, cal_amp_max_ × ss_hot_1v98, ss_cold_1v98, ff_cold_1v62; one CI budget, 75 min on 8 cores | the rows run in CI on the extracted core (figures below); bench times in R14 |
| R19 the hardened netlist is out of the RTL bench's reach | the next issue (the flow's command bench runs the gate-level test) | open: signoff/pending logic_flow |
| R20 the main command fails on a fresh machine | the Makefile makes one venv under build/ (stamp file) for `make typ`, `make test` and .ci/run; `make typ` plots to build/calibrate_typ.png; `make docs-plots` alone writes docs/ | a fresh clone with an empty HOME: `make typ` exited 0 in 5 min 13 s and `git status --porcelain` was empty (commit ed831c5, before the drawn core; `make typ` now also builds the core's GDS and extracted netlist, under build/) |
| R21 the threshold is the typical corner's | the next issue chooses Vthr for the yield's worst corner; this issue measures the spread it needs: own rows cmp_offset_ss_cold, cmp_offset_ss_hot (50 samples at rep's level there) and envdet_mm (50 samples at tt, ss_cold, ss_hot, each at its tank level, env − rep and the trip amplitude it gives with an ideal comparator) | before the body bias (schematic, `signoff sim`, commit bc1d2d6): comparator σ 2.96 mV (ss_cold, 0.27 V), 2.82 mV (ss_hot, 0.75 V), 2.77 mV (tt); detector σ(env − rep) 2.86 / 2.86 / 2.89 mV and σ(trip amplitude) 8.9 / 8.1 / 10.2 mV at tt / ss_cold / ss_hot, mean trip 150.7 / 139.7 / 167.3 mV. With the comparator's offset referred through the detector's slope, about 11.6 mV (ss_cold) and 14.2 mV (ss_hot) σ in amplitude. The rows now run at the body-biased VCO's levels (CI check below). Open for the yield: signoff/pending yield |
| R22 size comments that don't match their devices | each size comment read against its device in analog/munco_vco, munco_vref, munco_trim, munco_dac (reading) | munco_dac's header rewritten with the DAC (unit 24/2 µm, 48 µm²; XMC 32/1 µm in 8 fingers); munco_vref's mirror, the varactors, the coupling and fixed MIMs stated at their sizes; the drawn finger counts of XMC and XMN1 written into the schematic |
| R23 a MIM larger than the kit draws | munco_vco's coupling MIMs are four 26.5 µm units a side in schematic and layout; every MIM of the core is at most 26.5 µm | DRC (Magic and KLayout) and LVS of the drawn core pass (`signoff run signoff/core.toml`) |
| R8 carried: DAC headroom at ss_cold and 1.5 V | the DAC's reference unit at the tail's level (design notes 19); the PMOS pair's forward body bias (design notes 21); dac_headroom at ss_cold; dac_mm (monotonic in every sample) | on the schematic (`signoff sim dac_headroom --corner ss_cold`, commit 490b02a, before the body bias): 1.013, 1.045, 1.085 at codes 8, 16, 31; dac_mm: least step 5.41 µA over 50 samples, LSB 6.08 ± 0.087 µA, greatest DNL 0.17 LSB (commit bc1d2d6). The 1.5 V stretch calibrates at every corner on the schematic (design notes 21) |
