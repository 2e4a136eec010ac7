# munco design notes

Each design failure met while building munco, with its cause and its fix. Figures name the
bench and corner that made them (`signoff sim signoff/munco.toml BENCH --corner C`).

## Issue 2: first cut of the whole transmitter

### VCO, varactors, trim bank, tail DAC
1. **The VCO had no input for the varactor bias.** The plan's port list for munco_vco
   (tankp tankn tail vtune vdd vss) leaves the varactor gates no way to reach a reference
   made from ibias (review R1). Fix: a small leaf block munco_vref (ibias vvar vdd vss) makes
   vvar = I·R + Vgs(nfet_01v8 diode), and munco_vco gains the port vvar. The diode's Vgs tracks
   the varactor's threshold, so the C–V step's middle sits at Vtune 0.81–0.92 V over the four
   corners in the final design (vtune_sweep, small-signal, trim 3, CI check of a5711ff).
2. **Carrier at 720 MHz, then at 334–395 MHz.** The first cut had no fixed capacitance: the
   core gave about 1 pF, not the 2.49 pF differential that the plan's budget needs. The first
   fixed capacitor then counted each crossed MIM as half its value; a MIM straight across
   tankp–tankn adds its whole value to the differential capacitance. Fix: two crossed MIMs of
   0.83 pF (20.4 µm square); the trim unit resized to 11.5 µm square (0.26 pF a side).
   Carrier at tt in the final design 391–490 MHz over trim codes 0–7, Vtune 0.3–1.5 V and
   both coil ends (tune, tt, CI check of a5711ff).
3. **Tail DAC starved at ss_cold.** With PMOS W = 72 µm, NMOS W = 24 µm and DAC units of
   W/L = 16/2, the oscillating VCO left the tail at 89 mV at code 8 and the DAC gave 86% of
   8 × 6 µA (dac_headroom, ss_cold). Cause: pfet_01v8's Vsg is 0.86–0.93 V at −40 C in
   moderate inversion, so Vgs_n + Vsg_p reaches 1.5 V (review R8). Fix: PMOS W = 120 µm,
   NMOS W = 36 µm (deeper in weak inversion), DAC units W/L = 24/2 (Vdsat about 0.08 V): tail
   126 mV, 90% at code 8, 93% at 16, 97% at 31 (dac_headroom, ss_cold, CI check of a5711ff). At 1.5 V, codes 8 and
   16 still do not start (26–44% of their current); the 1.5 V stretch row stays open.

### Detector (munco_envdet)
4. **Standard-Vt followers had no headroom for the sinks at ss_cold.** With the tank common
   mode 0.15 V low, rep fell to 65 mV and env − rep dropped 12%; 0.25 V low, it collapsed to
   11 mV. Fix: nfet_01v8_lvt followers (σ of env − rep about 3.1 mV against 2.4 mV).
5. **Reset crowbar.** Grounding the hold capacitors with the followers' drains on vdd drove
   about 350 µA into the reset switch (43 µA averaged over a trial). Fix: PMOS switches in the
   followers' drains open during reset (1.7 µA).
6. **A false off-current.** A transient read of the off current gave 65 nA: the hold
   capacitor still charging toward the peak, not supply current. Fix: off current from the
   operating point.

### Comparator (munco_cmp)
7. **pfet_01v8 inputs don't fit at −40 C.** Its |Vt| is 1.0–1.27 V at these lengths, so the
   source sits above 1.62 V. Fix: pfet_01v8_lvt inputs.
8. **A PMOS-input StrongARM kicked the inputs by 5–6 mV.** With lvt inputs the pair's drains
   reach the tail before the stacked latch regenerates, the pair goes triode and its channel
   charge kicks inp − inn (review R10's budget is 1 mV). Fix: the PMOS four-input stage only
   integrates onto two nodes from 0 V, with a steady tail, and an NMOS StrongARM latch takes
   those nodes; a self-timed reset follows each decision. Kick 33–40 µV (cmp_cm, all corners).
   The block is thus a double-tail comparator rather than the plan's plain StrongARM.
9. **A 2.5 mV systematic offset** from output loads that depended on q. Fix: equal buffers on
   both latch outputs (nominal offset 0.04 mV, offset, tt, 1.62 V, no mismatch).
10. **ngspice stepped over the decision.** With the default maximum step (tstop/50) the whole
    1 ns decision and reset fell between two time points and q came out random. Fix: the
    comparator benches limit the step to 25 ps; in the calibrate deck the VCO keeps it below
    32 ps.
11. **An odd count of delay inverters** inverted the self-timed reset's sense, so the
    comparator never evaluated. Fixed.

### FSM, cosim and decks
12. **vlnggen names its library after the first `*.v` file**, so with `.sv` sources it wrote a
    hidden `.so`. Fix: the Makefile builds in build/cosim/work and renames it.
13. **Parallel runs of a command bench raced on one build folder** (a `.vvp` syntax error).
    Fix: the logic bench builds under `$SIGNOFF_DIR`.
14. **ngspice control-language traps.** `let fail = …` collides with the node vector fail;
    vectors made after an analysis belong to that analysis's plot, so loop counters vanish
    with `destroy`: the decks keep measured values in `set` variables and return to the const
    plot; `{vdd}` is not defined inside `let` (the decks measure `v(vdd)`).
15. **Timestep too small at 2.20254 µs in calibrate.** With the step held at exactly 40 ps,
    an analog time point fell within 1e-22 s of an XSPICE bridge event (1 ns delays), and
    ngspice aborted at the comparator's first clock, with the noise source in or out and with
    the transistor comparator or an ideal one. Fix: a step of 31.7 ps, not commensurate with
    the 1 ns digital delays; the trrandom noise source's steps start at 0.037 ns so that they
    never fall on a clock edge either.
16. **433.92 MHz fell between two trim codes at ss_hot on 1.98 V** (tune_reach_ss_hot_1v98,
    review R13: −0.79 MHz with the short coil; neighbouring codes overlapped by −2.6 MHz).
    Cause: munco_vref's vvar is clipped by the PMOS source at 1.62 V but not at 1.98 V, so the
    varactors' C–V step moved from 0.92 V to 1.17 V (vtune_sweep, ss_hot), and with the tank's
    large swing at code 20 the carrier at Vtune 1.5 V no longer reached the top of the step:
    each code's range fell from 18.7 to 9.0 MHz. Fix: I·R from 0.86 V to 0.70 V (res_high_po
    235 µm to 190 µm); the step's middle then sat at 0.76–1.09 V over the four corners and
    both supply ends (vtune_sweep, `signoff sim` at each corner and at ss_hot 1.98 V and
    ff_cold 1.62 V, before the varactor went from 36 to 48 fingers). That alone left 0.002 MHz
    of reach with the short coil and gaps of 0.8 MHz between codes; the 48-finger varactor
    closed them (reach 1.15 MHz, least
    overlap 1.4 MHz, tune, ss_hot, 1.98 V, CI check of a5711ff).
17. **Trim switches over their loss budget.** The architecture asks Ron·Cu·ω ≤ 0.015 at ss_hot
    (review R9); the 28 µm unit switch has 42 Ω at ss_hot (27 Ω at tt), so Ron/2·Cu·ω = 0.017
    with the MIM's cap-high value. Not fixed in this cut: the whole tank loss is what the
    threshold current sees, measured in ith_ac (Rp 1.85–3.26 kΩ over trim codes and corners),
    and calibration absorbs it (ss_hot ends at code 16). A wider switch adds off-state
    capacitance and shrinks the trim range; the trade is left for the layout issue.
18. **Stretch: at ss_cold on 1.5 V the calibration ends at code 31** (720–724 mV, over the
    600 mV row; calibrate, CI check of commit 0b2db68). Cause: Vgs_n + Vsg_p at −40 C leaves the
    tail DAC in triode at low codes (dac_headroom, ss_cold, 1.5 V: code 8 gives 60% of its
    current and does not start, code 16 gives 87%), so the trials below code 28 never clear.
    Not fixed in this cut (a stretch row; it gates nothing): the remedies are a lower-Vt or
    wider PMOS pair, or a DAC whose units saturate at 50 mV; each costs tank capacitance or
    area and belongs with the drawn core.

## Issue 6: corners and mismatch closed, the core drawn

### Tail DAC and the 1.5 V stretch
19. **Tail DAC short of its current at ss_cold** (own rows dac_ratio_c8 0.90, _c16 0.93, review
    R8). Cause: the reference was a plain diode at Vds = Vgs = 0.65 V, while under the
    oscillating VCO the units sit at the tail's level, 0.11–0.13 V at code 8, at the edge of
    saturation for a unit in moderate inversion; each pair of series switches dropped 12 mV
    more. Fix: the reference unit works at the tail's level: a wide nfet_01v8_lvt (32/1 µm,
    gate and drain on ibias) holds its drain at 0.10–0.13 V over the corners, so a unit at the
    same Vds copies ibias whether saturated or not; the switches are 4 µm a unit (6 mV for
    both). Delivered current 1.013, 1.045, 1.085 of code × 6 µA at codes 8, 16, 31 with the tail
    at 134, 232, 450 mV (dac_headroom, ss_cold, `signoff sim` on commit 490b02a, schematic);
    the rest is drain-induced barrier lowering at L = 2 µm (a DC sweep of one unit gave 1.08 at
    0.44 V). munco_vref's mirror of the same gate went from 16 to 15 µm to keep its 4 µA.
20. **Stretch at 1.5 V, ss_cold, attempt 1 (the DAC above): still code 31, 817–818 mV**
    (calibrate, ss_cold, `--at vdd=1.5`, commit 490b02a, schematic; the first cut gave 720–724 mV
    at code 31). With a full-current DAC, trials 16 and 24 still decay from the noise floor and
    only 28 grows (0.09 mV after six cycles at 24, 15 mV at 28). Cause, from an operating point
    of the balanced VCO at 1.5 V, ss_cold: Vgs_n + Vsg_p = 0.64 + 0.85 V at 30–40 µA leaves the
    tail 10–31 mV above vss, so the DAC delivers 30 µA at code 8 and only 40 µA at code 28
    whatever its design; the small-signal threshold is 32–47 µA (ith_ac, ss_cold). Once
    oscillating, the tail rises and code 16 sustains 388 mV (dac_headroom, ss_cold, 1.5 V): the
    start-up from the noise floor, not the DAC, limits the search. The remedy left is the stack
    itself (the pfet_01v8 pair's Vsg, which the specification fixes as the PMOS device).
21. **Stretch at 1.5 V, attempt 2: forward body bias of the PMOS pair — met at every corner on
    the schematic.** An ideal well source 0.3 V under vdd first showed the way (calibrate,
    ss_cold, 1.5 V: code 11, 225–228 mV). munco_vref now makes vnw = vdd − 2 µA × 150 kΩ
    (0.31–0.40 V of forward bias over the corners and 1.5–1.98 V), and the pair's n-well sits on
    it: at 1.5 V and ss_cold the balanced VCO draws 69 µA at code 16 instead of 37 µA. The
    source-well junction takes its current from the same 2 µA, so at 125 C the bias falls back
    by itself (0.34 V at ss_hot, 0.4 µA through the junction). Calibrate on the schematic
    (`signoff sim signoff/munco.toml calibrate --corner tt,ss_cold,ss_hot,ff_cold`, commit
    2a4fd5e): at 1.5 V codes 12, 11, 14, 10 with 272–277, 228–230, 259–269, 262–265 mV at tt,
    ss_cold, ss_hot, ff_cold; at each corner's own supply codes 12, 11, 14, 10 with 272–277,
    233–234, 260–270, 277–280 mV, power 174 µW at tt, start-up 101–136 ns. The cost: the tank's
    common mode rises by about 0.1 V (1.28 V at tt), and with it the detector's level (rep at
    0.83–0.87 V, 1.20 V at ss_hot on 1.98 V); the vertical PNP that a forward-biased source
    forms with the substrate is not in the kit's MOSFET model: by hand (β 16, Is of the pair's
    38 µm² of source) it carries about 1 µA to the substrate at 125 C and nothing measurable at
    27 C.
22. **The carrier fell between trim codes at ss_hot on 1.98 V with the body-biased pair**
    (tune_reach_ss_hot_1v98: 0.02 MHz with the long coil; neighbouring codes left gaps of
    1.3 MHz). Cause: the forward body bias lets the pair swing harder at the tune bench's code
    20, and the larger swing smears the varactors' C–V step, so each code's range fell from
    12.3 to 10.6 MHz at code 0 (tune, ss_hot, 1.98 V, schematic, commits 490b02a and 2a4fd5e).
    Fix: varactors of 64 fingers instead of 48 behind coupling MIMs of four 26.5 µm units a
    side (5.6 pF, still 5 × Cmax), the fixed MIM from 20 to 19.4 µm for their added mean
    capacitance: reach 4.28 / 2.46 MHz with the short / long coil, least overlap 0.46 MHz there;
    11.4–13.8 MHz at every other corner and supply end (tune, every row, `signoff sim` on the schematic of
    commit b6fb71a's VCO and trim bank, run from a scratch configuration just before that
    commit; calibrate at tt the same way: code 12, 272–277 mV, 174.3 µW). Tried on the way (same bench): 56 fingers behind 25 µm units, 3.19 / 1.31 MHz
    with gaps of 0.42 MHz; 64 fingers behind the old 23 µm units (3.75 × Cmax), 2.09 / 1.47 MHz.
    The issue's goal of 3 MHz at every corner and supply end is not met at ss_hot on 1.98 V.

### The drawn core (layout/munco_core.tcl)
23. **Drawing faults found by DRC and LVS on the way** (first drawing, 148.3 × 151.3 µm): the
    d0, d1, d3, d4 labels sat off their metal3 wires (switch gates floating: labels moved onto
    the collectors); a via2 at a crossing shorted vvar to vss (the wire now passes without it);
    the DAC's r node was open where a collector stopped short of its metal4 hop (collectors now
    reach every joining point); the trim pull-ups' supply line overlapped vss by 0.01 µm and
    their n-wells came loose (moved 0.3 µm, jumper along the well ring); in the 92 µm DAC array
    diffusion lay over 15 µm from a tap (LU.2: a tap ring on every row); MIM units too close to
    unrelated metal3 (capm.11: trim pitch 14.5 µm); resistor segments off the grid left slivers
    (segments sized so that Magic extracts 100.7, 190.0 and 163.0 µm); a rerun drew over the
    last run's cells (the script clears build/core/mag first). The redrawing for the
    body-biased pair and the 64-finger varactors fitted the core into 148.3 × 149.8 µm (the DAC
    rows abut on shared rings, XMC as 8 fingers of 4 µm; its first try was 148.3 × 157.1 µm).
    On the way: the vnw line first sat on the PMOS pair's top gate line (moved above it); the
    vvar and vnw metal3 collectors ended 0.3 µm under the coupling MIMs' bottom plates
    (capm.2b_a, m3.3cd: vvar now runs under the varactors, vnw on metal4); the coupling units at
    29.0 µm pitch broke capm.11 (29.6 µm, and the edge lines beside them became metal1); a
    bias resistor's vvar end was open (its line now reaches the collector); the resistors
    extracted 97.4 and 162.0 µm (segments lengthened to 100.2 and 163.0 µm); the abutting DAC
    rings' metal1 ended a few hundredths of a µm apart (met1.2: one strip joins them).
    `signoff run signoff/core.toml`: DRC (Magic and KLayout), LVS and extraction pass,
    22212 µm².
24. **signoff/core.toml's spec check failed with only the area row** ("no binding row is
    measured by a bench"). Fix: the varactor C–V middle (vtune_sweep, 0.7–1.1 V, review R1) as a
    bench row on the drawn core alone.
25. **The carrier fell 11–22 MHz on the extracted core** (tune at tt, long coil, code 3:
    408–428 MHz against 423–445 on the schematic; at ss_hot on 1.98 V with the long coil even
    code 0 stopped at 424.6 MHz, reach −9.3 MHz). Cause: wiring and plate fringes that the
    schematic lacks: per tank side about 56 fF to the supplies, 81 fF across the two sides, 96 fF
    to the trim units' bottom plates and 263 fF to the coupling MIMs' bottom plates (Magic's
    extraction of the merged netlist; the last two sit in parallel with MIMs). Together they
    add about 0.23 pF differential, 8% of the tank's 2.86 pF. That is the tank's wiring budget
    as drawn; the fixed MIMs absorb it. Fix: the fixed MIMs from 19.4 to 17.6 µm (0.26 pF
    differential less): on the extracted core reach 9.0–13.0 MHz at the four corners and both
    coil ends, 10.1 MHz at ff_cold on 1.62 V and 1.31 MHz at ss_hot on 1.98 V, where neighbouring
    codes meet within 0.01 MHz (tune, every row, `signoff sim` on the circuit of commit f5f6d8c). The
    issue's goal of 3 MHz at every corner and supply end is missed there: at ss_hot on 1.98 V
    each code spans 8.2–12.6 MHz against steps of 7.1–10.7 MHz at the tune bench's code 20, and
    433.92 MHz falls where codes 1 and 2 meet.
26. **The extracted core simulated nine times slower than the schematic** (tune at tt: 38 min
    against 4 min 20 s on 2 cores). Cause: the generators draw each finger as a device, and
    Magic's extraction lists them one by one: about 580 transistors (64-finger varactors,
    20-finger pairs, four-finger DAC units, the dummy ring) against the schematic's 75
    instances with nf and m. Calibrate would have taken about 45 min a run, past CI's time.
    Fix: layout/extract_core.tcl extracts the same GDS with the sign-off's own settings plus
    `ext2spice merge aggressive`, which joins parallel fingers into one instance with m; that
    netlist is munco_core's `extracted` netlist in signoff/munco.toml, which signoff matches
    against the schematic. 75 transistors, the same 302 capacitors; tune at tt about 2 min a
    run. Two things the merge changes: the DAC's units within one bit become one instance, so
    a mismatch run of the extracted core would draw one sample for the bit (the DAC's mismatch
    bench, dac_mm, runs on the schematic for that reason); and Magic lumps the varactors'
    shared vtune diffusion onto one finger, which the merge multiplies (a large junction on
    vtune, which every bench drives from an ideal source).
27. **`make typ` ran four calibrations, not one** (a fresh clone after the supply-end rows were
    added). Cause: `signoff sim --corner tt` with no `--at` runs every row's `at` at tt, and the
    plot took whichever run finished last. Fix: `make typ` names its supply and temperature
    (tt's own 1.8 V and 27 C unless VDD or TEMP are given).
28. **dac_headroom through the core's ports read 0.1–0.4 µA under the inner probe** (codes 8,
    16, 31 at ss_cold, schematic, commit 8c982bd). Cause: the 600 ns window is not fully
    settled: charge still flows through vvar into the varactor gates while the tank's common
    mode settles (95 kΩ against the coupling MIM), and at code 0 the off pairs still charge
    the tank. A 1200 ns variant left 0.07–0.13 µA. Kept: it moves the ratio by under 0.004;
    the deck's header says what the difference holds.

### The envelope model, its yield, the logic flow and the tank's noise
29. **Two FSMs in one netlist crashed ngspice** (a test deck with three d_cosim instances of
    build/cosim/munco_cal_cosim.so: segmentation fault at the second instance). Cause: the
    Verilator library of vlnggen holds one model per process. Fix: the yield's samples run one
    after another in one ngspice process, each with `alterparam` of its parameters, `reset`
    and `tran` (model/calib.py); a test of five runs gave the expected SAR result each time,
    the FSM restarting from rst_n low at t = 0.
30. **The model's amplitude ran 8–14% above the core's in the calibration** (first fit at tt:
    code 12 304 mV in the fit's bench against 281 mV in calibrate's hold, code 9 174 mV against
    149 mV at the last trial). Cause: a slow state of the tank. Held at one code, the core's
    amplitude fell from 305 to 281 mV over 10 us with a time constant of about 4 us
    (`signoff sim` of a one-code variant of the fit's bench at tt, 25 holds of 400 ns), after a
    flat first microsecond; after a high-amplitude history it fell further. The detector's
    enable was not it (174.0 mV with it on, 174.1 off). Fix: the fit's amp bench starts with a
    calibration-like history (2.4 us at eight codes above threshold, 2.4 us at four above),
    and the model carries a slow state sl, dsl/dt = (asl (A/asl)^ms - sl)/taus, that raises the
    tank's loss to Gp (1 + kv sl); kv, taus and ms are fitted with eta and nlim on the ends of
    the 400 ns holds. Raising the loss fitted closer near threshold than lowering eta (worst
    hold 3.2% against 5.8% at tt). The core also overshoots for about 100 ns after each code
    step (the tail node); the fit uses the settled ends of the holds, not the trajectory.
31. **The model's calibration ended one code below the transistors' at tt and ss_cold** with
    the threshold at 26.7 mV (the model's fits at tt and ss_cold, commit 72a6511: code 11
    against 12, 10 against 11). Cause: both corners decided on a knife's edge. At tt the last
    trial, code 9, read 149.3 mV against a trip of 150.7 mV; at ss_cold the trial at code 8
    read 136.1 mV against 139.7 mV. The model, 2% high in amplitude and 1% low in trip, cleared
    both. Fix (review R21): the threshold moved to 29 mV (benches/vthr.spice), which leaves
    every corner's trip about 5% or more from the nearest code's amplitude and raises the
    yield's worst corner, ss_cold, from about 138 to 145 mV. detcmp_trip was re-centred on the
    new trip point at tt, 156.8 mV. The transistors' calibrations kept their codes (ss_cold 11,
    ss_hot 14, model_cal runs) and the model now matches them (code difference 0; amplitude
    +1.1% and +4.2%).
32. **`.ic` does not reach an OSDI device's inner nodes** ("IC on non-existent node
    nvco#e, ignored"). Fix: the model's bisection for ith_error starts from the dead tank (en
    rises at 1 ns, A = afl) and calls it oscillating when A passes 20 afl within 5 us; below
    threshold the model's noise term holds A at afl sqrt(Gp/(Gp - Gm0)), which passes 20 afl
    only within 0.25% of threshold. The bisection agrees with the closed form Gm0(Ith) = Gp to
    0.2% (ss_cold: 38.52 against 38.59 uA).
33. **The gate-level bench of munco_cal on the flow's netlist (review R19) failed all 57 cases
    at UNIT_DELAY = #1.** The sky130_fd_sc_hd Verilog models delay only flops and latches, by
    UNIT_DELAY, and leave every other cell at zero delay. The bench samples the outputs 1 ns
    after each clock edge, and 1 ns after rst_n falls, so every sample fell on the instant the
    flops switched: old values, and X at the reset check. Fix: flow/run_flow.sh compiles with
    FUNCTIONAL and UNIT_DELAY = #0.1, so outputs settle 0.9 ns before the sample; the bench is
    unchanged, and STA judges timing. Result: 57 of 57 cases pass on 6_final.v.
34. **The flow's sky130hd KLayout deck runs with FEOL = false**, so front-end rules such as
    npc.2 (the conb_1 trap of `signoff help closing`) were never checked. Yosys ties rst_s1's
    D to 1 with a conb_1. Fix: run_flow.sh runs a run-time copy of the deck with FEOL = true
    on one thread (56 s), and flow/conb_padding.tcl pads conb_1 by one site before each
    legalisation. Result: 0 DRC errors front and back end, and 0 without the padding as well,
    so the padding is a precaution, not a repair seen here.
35. **Calibrate's tank noise was sized 3.9–5.4 dB low.** The fixed 0.19 uA stood for 4kT/Rp
    with Rp = 2.3 kOhm at 300 K at every corner. `.noise` of the tank's short-circuit current
    with the pairs at code 12 gives 4.19–5.02 pA/rtHz (tank_noise, four corners, commit
    0607b41). Cause: the pairs' channel noise, 62–77% of S_i at code 12, was left out, and 4kT
    did not follow the temperature. Fix: benches/tank_noise.spice holds gn_tank = 1.34 mS,
    fitted to `.noise` at the four corners; calibrate computes sigma = sqrt(4kT gn_tank/(2 Ts))
    at its own temperature (0.29, 0.33 and 0.38 uA at -40, 27 and 125 C); the row noise_sizing
    holds it at 0.86–1.17 of `.noise`. Calibrate at tt kept every figure (43 cycles, code 12,
    278.12–283.61 mV, 110.97 ns, 174.89 uW).
36. **Calibrate stopped at 802.5 ns with "timestep too small" (node ethp#branch)** at tt, once
    the noise became a trrandom voltage source driving a B-source current; it stopped at the
    same instant with the old sigma, so the level was not the cause. The current-source form is
    the one every earlier run had used. Fix: a unit trrandom current into 1 Ohm, scaled by a
    B-source across the tank; the tt figures then matched a plain trrandom current source of
    the same sigma. `temper` cannot reach a trrandom argument ("Undefined parameter [temper]"),
    so sigma's temperature lives in the B-source (sqrt(temper + 273.15)).
37. **tank_noise's first version printed 401-point lists for two figures.** Cause: in
    `.control`, `let` on a name that already exists in the const plot writes to that const
    vector, so a per-frequency vector overwrote a scalar. Fix: the ac plot's vectors have
    names of their own. The same trap met the model's threshold bench (a vector made in one
    plot was gone in the next): its scalars are made in the const plot before the loop.
    Check made: the poly resistors make noise (res_high_po_0p35 of 100 um: 1.000 of 4kT/R at
    every corner; the tail-off tank 0.991–0.992 of 4kT/Rp); with `.options klu`, ngspice 45
    refuses `.noise`, so the deck sets Sparse.
38. **A few of the yield's 500 samples ended at code 17–19, or never finished**, when the
    samples ran in one ngspice process (`alterparam`, `reset`, `tran` a sample; first yield
    runs at ss_cold and ss_hot, commit 72a6511: 5 samples at code 19 at ss_cold). Code 19
    needs the first trial, code 16, to read "does not clear", though code 16 holds about
    400 mV there against a trip near 145 mV; each such sample run alone ends at 10–12, and one
    added `wrdata` line moved which samples failed. The model is not the cause: a loop of 300
    runs of the FSM alone (d_cosim with an ideal comparator, the bench fsm_cosim's circuit)
    gave 3 wrong codes with ngspice's library, never in a process's first run. Tried on ngspice
    45's Verilator shim (scripts/src/verilator_shim.cpp, built by vlnggen), whose Cosim_setup
    frees its VerilatedContext on return (a unique_ptr) and whose table of sent outputs is a
    static that outlives the instance: a run-time copy that kept the context (17 of 300 wrong),
    one context for the process (12), the table cleared at setup (24); a falling rst_n at
    20 ns and a final reset in every run; starting without an operating point (`uic`). None
    cured it; cause not found. Fix: one ngspice process a sample (about 0.2 s each, 500 in
    about 90 s at a corner, the model alone), each the first run of its process: 100 samples
    gave no such code. The plan's one process for the 500 samples (review R14) is therefore
    not kept, and stands in signoff/pending; the CI time R14 guards is kept. The bench still
    prints first_trial_misses as a check.
39. **A deck's own `.option seed` after the header was ignored** (model/mismatch.py's first
    decks: seeds 11, 12 and none gave the same draws). ngspice warns "Multiple 'option seed'"
    and keeps the first seed it reads, the header's `seed=1`; the toolchain notes' advice
    (set the seed after $SIGNOFF_HEADER) is wrong on this machine. Fix: the deck's seed stands
    before the header include, `.param mc_mm_switch=1` after it; the script fails if two decks
    repeat each other's draws. The yield's mismatch measures use it (own seeds 1101 at ss_cold,
    1102 at ss_hot).
40. **Many mismatch instances in one deck cost more per instance** (one 100 ns comparator run:
    170–183 s with 50 instances against 1.05 s with one, the same time points). Cause: every
    SKY130 device keeps its own model card (about 0.75 MB a device), so a large deck outgrows
    the cache. Fix: decks of 5 comparators, 10 detectors or 25 DACs, each with its own seed;
    the comparator's step at most 100 ps (trip points moved at most 5 uV from 25 ps), the
    detector's 200 ps (env - rep moved at most 1.5 uV from 40 ps). 50 samples of all three
    take 134 s of one core at ss_cold and 168 s at ss_hot; the sigmas agree with the
    one-sample benches within about 10%, and a one-instance deck reproduces their samples.
41. **At tt and ff_cold the model's calibration ends one code below the transistors'**
    (the model's calibration on the fits of the CI check of commit ad22833, run by hand: tt
    code 11 at 256 mV against calibrate's 12 at 278 mV; ff_cold 9 at 256 mV against 10 at
    280 mV; the stretch rows in the CI check of commit e1124db: −1 code, −10.1% and −9.6%;
    ss_cold and ss_hot match, rows model_code_diff and model_amp_error). Cause: the transistors' last
    trial there (tt: code 9, 149 mV in calibrate's run) reads lower than the model, fitted on
    a history of two codes, predicts after the calibration's own history; the slow state of
    note 30 is one time constant, and the core's drift has a flat first microsecond that one
    pole does not give. Not fixed: the rows of review R11 are at ss_cold and ss_hot, where the
    yield runs; the other two corners are recorded as stretch rows (model_code_diff_other,
    model_amp_error_other) so that CI prints them.
42. **model_code_diff failed at ss_cold in one CI check and passed in the one before** (CI
    checks of commits 6926fff and ad22833: model code 10 against 11, hold −8.5%, then 11 against
    11, +1.6%; the transistors' runs the same). Cause: the fit of the slow state. The core's
    data differed between the two runs only in the last digits (amplitudes within 2e-8 V), but
    the single start of fit_large ended in different minima (eta 1.50 against 1.55, ms 1.08
    against 1.41, worst error 3.3% against 2.2%): five parameters, three of them weakly set by
    one history, and numpy's threaded BLAS adds its own rounding from run to run. Fix:
    model/fit.py and model/mc_yield.py run numpy on one thread, and fit_large keeps the best
    of four starts with tight tolerances. On both checks' data the fit then gave worst errors
    of 1.14% and 1.25% and the model's calibration ended at code 11 at ss_cold and 14 at
    ss_hot, as the transistors'; the same data run twice gave the same parameters.

## Issue 11: the carrier read right and held steady

### munco_vref and the varactors
43. **The supply pushed the carrier through vvar** (review R26: −19 to −46 MHz/V at Vtune
    0.9 V). Cause: vvar = I·R + Vgs of an nfet_01v8 diode needs 1.49–1.75 V (an .op of the
    first cut's munco_vref at the four corners, 1.62 and 1.98 V, schematic), which its PMOS
    mirror cannot deliver under a 1.62 V supply: vvar clipped and followed vdd. The C-V step
    falls where vgate − vtune is the varactor's threshold with Vsb = vtune, so vvar must sit
    0.61–0.69 V above the step's middle with nfet_01v8 varactors, and 0.44–0.56 V with
    nfet_01v8_lvt (an .ac C-V sweep of the core with an ideal vvar, each corner). Fix: lvt
    varactors (same 64 fingers of 5/0.5 µm), and vvar = v(ibias) + Vgs(XMD) held by a
    low-dropout loop (an OTA on the DAC's reference node and a sense node a, a PMOS pass device
    that may run in triode). With an ideal vvar the small-signal carrier moved 0.3–0.4 MHz/V
    with the supply (schematic), so vvar is the whole lever. XMD's size sets the step's
    middle: 1/0.5 µm gave 0.65–0.76 V, 0.42/4 µm 0.82–0.85 V, 0.42/6 µm 0.87–0.92 V
    (vtune_sweep, schematic; the last on the extracted core too, at 1.62 and 1.98 V alike).
    Pushing now 0.42–1.67 MHz/V, oscillating (bench push, extracted core, branch fsk); both
    references draw 2.4–2.7 µA (an .op of the extracted core at code 0, four corners), and
    power at tt fell from 174.9 to about 160 µW.
44. **The varactor gates' FM noise stays 25–27 dB above the tank's at 100 kHz** (row
    gate_margin_100k, at least 6 dB below; bench tank_noise: −79.8 to −80.5 against −105.3 to
    −107.4 dBc/Hz). Three attempts, each a .noise of the gates' common mode at 100 kHz:
    (1) the loop of note 43 at first-cut sizes: 292 nV/√Hz at tt, 365 at ss_hot, against 269
    and 86 for the first cut's passive reference; (2) every loop device four times larger in
    area (inputs 16/4, loads 8/8, XMS 4.8/8, XMD 1.26/18 µm): 227 and 290 nV/√Hz, under 30%
    less, for an area the corner does not have; the drawn sizes give 194–306 nV/√Hz; (3) an
    ideal vvar, which leaves the two 95 kΩ gate resistors alone: 43 nV/√Hz at tt, still about
    10 dB above the tank's term at this KVCO. The per-device listing at tt: the sense sink XMS
    167 nV (through XMD's 1/gm), XMD 95, each OTA input 77, the DAC's reference 72, each load
    44, each gate resistor 20. Cause: at µA currents every device that sets vvar has tens to
    hundreds of nV/√Hz at 100 kHz (flicker-dominated), and the gates' own RC (0.6 µs) passes
    100 kHz; a lower impedance for settling (note 45) and a lower noise at 100 kHz are the same
    band. The smaller varactor the issue asks to weigh: the term scales with KVCO² (KVCO
    42–82 MHz/V large-signal, fsk), so meeting the margin needs KVCO at or below about
    1/20 of today's (26 dB); the architecture asks the varactors' span to cover 1.3 times the
    largest trim step (2.5% of f), which today's 6.1–7.1% does with margin, and a varactor a
    third the size would, scaling its span with its size, already leave gaps at ss_hot (about
    8.7 MHz of span against trim steps of up to 11 MHz; tune's least overlap is 12.9 MHz at 64
    fingers). Choice: the 64 fingers stay, for the reach
    (tune_goal_3mhz now met with 9.26 MHz at the worst corner and supply end) and because no
    size that keeps the trim coverage gets within 15 dB of the margin. The row stays on
    signoff/pending with its figure.
45. **After en rises the carrier settles in 2.0–2.9 µs, not 2 µs** (row fsk_settle_en; after
    done 0.1–1.5 µs, met). The first cut took 4 and 3 µs (fsk at tt and ff_cold, branch fsk
    before the redesign), with vvar itself relaxing through 185 kΩ. Attempts: (1) the loop of
    note 43: vvar is back within 0.7 µs of en's edge (a probe of vvar, schematic, tt), but the
    carrier still relaxes with τ of about 0.8 µs, from 465.7 to 462.5 MHz over 3 µs (same run);
    (2) gate resistors of 25 kΩ in place of 95 kΩ: the carrier rang with a period of about
    3.5 µs (fsk, tt, a trial on branch fsk); (3) vnw held on while en is low (XSW's gate on
    vdd, a trial on the schematic): the carrier's trace after en was the same within 0.5 MHz,
    so the n-well's release is not the cause. Cause: en low lets the tank's common mode rise
    toward vdd; at en's rise it falls by about 0.15 V, kicks both gates through their 5.6 pF,
    and they relax through 95 kΩ into the gates' 6 pF; the amplitude's own slow state (note 30)
    adds to it. Open on signoff/pending with its figures.
46. **vvar recovers slowly from an upward kick** (found by the carrier benches: when the
    oscillation grows from the operating point the tank's common mode rises about 0.13 V and
    lifts vvar about 80 mV; the loop's pass device turns off and only the 0.3 µA sense sink
    pulls vvar back, about 26 mV/µs, schematic, tt). Downward kicks recover with τ of about
    0.6 µs. In the product the steps that matter (done, en's rise) kick downwards; the tune
    bench orders its steps so that each after the start kicks downwards and waits 4.5 µs after
    the start. Not changed: a larger sink costs current the references' 3 µA budget does not
    have; noted for the next redesign of munco_vref (a push-pull output).
47. **The drawn references failed nwell.2a** (KLayout and Magic: two n-wells 0.45 µm apart,
    the OTA's load row and the pass device's row). Fix: 1.6 µm between any row and an n-well
    row (layout/munco_core.tcl); `signoff run signoff/core.toml` passes.

### Benches
48. **calibrate ran with no tank noise in every earlier run** (found while timing the deck:
    ts_noise 0.5 ns in place of 0.1 ns left every figure the same to the last digit). Cause: in
    ngspice 45 a trrandom source with a nonzero delay never moves (a 100 ns deck of the noise
    lines alone: rms 0 with a delay of 0.037 or 0.05 ns, 0.977 with none). Fix: no delay, and
    a step of 0.0997312 ns that no integer nanosecond (the XSPICE bridges' events) meets within
    2e-15 s over the run. Not in fsk: the same change there (with its .ic removed) made one of
    its carrier windows find no crossings at every corner in the CI check of commit 104762c;
    fsk went back to its tested deck, without tank noise, and stands on signoff/pending. The tank now idles at about 120 µV with en low (tank_off_uv,
    tt) and trials start from the noise; at tt the calibration then ended at code 12 with
    280–286 mV, where the noiseless run of the redesigned core ended at 11 with 251–256 mV.
    Design note 35's "kept every figure" followed from the same fault.
49. **The carrier benches' own faults** (branch benches): a `{vthi-vtlo}` inside a B-source was
    pasted as text without brackets (Vtune wrong; fix: `({vthi} - {vtlo})`); a PWL corner on an
    exact multiple of the step stopped ngspice (timestep too small; fix: Vtune and the trim
    pins from B-sources, which set no breakpoints); a measure keeps 7 digits, so crossing times
    after 10 µs round to 10 ps, up to 90 kHz over 20 periods (fix: one trig/targ measure for the
    window's length); the first crossing after a window's start, inside the step holding it,
    read 5.7 ps early (fix: start from the second); correcting the trapezoidal rule's warping
    with each window's own step count added ±10 kHz (fix: the fixed step, with a guard); two
    windows 250 ns apart missed a straight drift of 0.7 MHz (fix: settle times set from 100 ns
    carrier traces, not from the windows' difference alone). The trapezoidal rule reads an LC
    carrier low by about (ωh)²/12: 1.07 MHz at 63.4 ps; every carrier figure is corrected as
    f = tan(π f' h)/(π h), which brought 10–63.4 ps runs within 7 kHz of each other (tune, tt).
50. **The transmit-state benches' faults** (branch fsk): the gates' common mode on the
    extracted core has Magic's names, not xvco.gp/gn (fix: the E source sums both namings with
    1e15 Ω ties, and a gate level under 0.3 V stops the deck); tank_noise's 0 V probe shorted
    the tank, so its transients never oscillated (fix: 0.1 mΩ in series, raised to 1 TΩ for the
    transients); fsk stopped at 24.251 µs (timestep too small) with a kick starting as en's
    edge ended (fix: 0.7 ns later); windows ran past the run's end at ff_cold (fix: 28.3 µs and
    searches that step back one period); figure tags that began with a digit printed cut short
    (fix: tags start with `_` or `v`); the small-signal resonance disagreed with the oscillating
    carrier's pushing by 52–104% (the amplitude and with it the varactors' large-signal
    capacitance follow the supply), so the pushing rows take the oscillating carrier.

### CI time and the model
51. **CI used 199.6 CPU-minutes** (review, before this issue's benches). Fixes, each checked
    against its figures (branch citime): calibrate at 63.4 ps (codes and cycles the same,
    amplitudes within 0.31%), its hold peaks read between rising zero crossings (fixed-length
    windows drifted against the sliding carrier and split a peak, 1.1% low at 63.4 ps), and the
    run ended 0.7 µs after en rises (startup_ns the same); offset's runs end at 60 ns at 100 ps
    (the slowest decision is at 29.7 ns; sigma the same to 0.01 mV); envdet_mm at 200 ps;
    detcmp's first seven bisection runs and cmp_cm's trip-point runs at 100 ps (kick figures
    kept at 25 ps: they grow with the step); the model's amplitude and threshold runs at
    63.4 ps. A branch run took 102 CPU-minutes before this issue's benches.
52. **The model's detector reset level ended at its bound** (fit_det's det_v0 at −0.2 V at
    every corner). Cause: the real release step is about −0.25 V and the fit read nothing before
    300 ns. Fix: the fit reads from 215 ns with each reading's own averaging window and bounds
    of ±1 V: det_v0 −137 to −289 mV; no decision moves (they come 1.2 µs after release).
53. **The CI check of commit 104762c ended in ERROR** (spec 51 of 59): (1) fsk stopped at
    every corner ("carrier windows without crossings") once calibrate's tank-noise fix (note
    48, no delay, no .ic) was carried into it; cause not found; fix: fsk back to the deck that
    ran at all four corners in the full signoff run of commit aba6617, its noise inactive and on
    signoff/pending (fsk_tank_noise). (2) signoff refused push's rows because the deck never
    uses {vdd} (it sets its own supply, vdd ± 50 mV about each end); fix: each row's reason
    says so, and a run of a scratch configuration holding push and its rows alone then passed
    them (spec 2 of 2).

## Issue 16: CI inside a small machine's budget

54. **The tank-noise source's breakpoints tripled calibrate's time points** (review R32). Cause:
    a zero-order-hold source is a breakpoint at every step, and ngspice cuts its next time step
    after each; at 0.0997 ns (note 48) a 3 µs slice of calibrate at tt took 150762 time points
    against 47613 with no noise source at all (ngspice's `rusage`, the deck of `make typ`). Fix:
    one source for calibrate and fsk, munco_tank_noise in benches/tank_noise.spice, with a step
    of 0.9968427 ns: ten times fewer breakpoints (57411 time points in the same slice), still
    2.3 steps a carrier period, and no update within 1.6e-14 s of a multiple of 0.5 ns over
    30 µs (the clock's edges and the XSPICE bridges' events; the old step came within 2e-21 s
    over fsk's 28.3 µs). The hold's sinc² loss at the carrier, −2.86 dB at 433.92 MHz, is put
    back in sigma; tank_noise.sp's in_ratio now takes the source's density at its own f0
    (1.014 at tt, 1.045 before with the nominal density). Calibrate at tt, 1.8 V, 27 C, one run
    each (`signoff sim signoff/munco.toml calibrate --corner tt --at vdd=1.8 --at temp=27`):
    | source | code | cycles | hold (mV) | power (µW) | start-up (ns) | CPU (s) |
    |---|---|---|---|---|---|---|
    | 0.0997 ns step (commit 9e74374) | 12 | 43 | 280.0–285.6 | 160.0 | 93.4 | 421 |
    | 0.9968 ns step (this issue) | 11 | 43 | 249.2–254.6 | 147.9 | 128.5 | 177 |
    The code differs, as the review's 0.5 ns run had found: at tt the trial at code 9 decides on
    the noise's realisation (it grows from the noise floor for six cycles close to its
    oscillation threshold), and this realisation clears it, so c* = 9 and the hold runs at 11.
    The model's deterministic calibration ends at 11 at tt too (model_cal at tt: code
    difference 0, +1.8%), where it was one code under the transistors' 12 (note 41).
55. **CI took 570 CPU-minutes** (the review's check of commit 9e74374) against 180. Fixes
    besides note 54, each checked against its figures at tt: push's and tank_noise's
    transients ran at 31.7 ps though every other carrier bench runs at 63.4 ps with the
    trapezoidal correction; at 63.4 ps push's four carriers read 6–8 kHz lower, push_1v62
    0.60 against 0.62 MHz/V and push_1v98 0.46 against 0.46, in 142 s against 275 s; tank_noise's
    two carriers 8 kHz lower, kvco_mhz_v 59.25 at both, in 65 s against 123 s. The planted
    fault q_stuck_low reran calibrate at four corners; it now aims at the one-corner row
    cal_cycles_ff_cold_1v62 (the slip is in munco_tx's wiring and fails every corner alike).
    The project's longest runs are listed first among its own rows (fsk, model_cal, yield,
    push, tank_noise), so that they start before the short ones. Each run's CPU on this
    machine, one run at tt (user time of `signoff sim`): fsk 426–440 s (ss_cold, ss_hot and
    ff_cold 400 s each), model_cal 236 s, yield 219 s (ss_cold), calibrate 177 s, push 142 s,
    tune 133 s, logic_flow 147 s, model 89 s, tank_noise 65 s, detcmp 58 s, cmp_cm 28 s, the
    mismatch samples 1–2.5 s each, the core's sign-off 76 s. Eight such runs side by side took
    42 s each where one alone took 41.5 s (a 3 µs slice of calibrate), so the review's
    per-run minutes were not this machine's CPU. `bash .ci/run` on a clean clone then took
    163.7 CPU-minutes (user) and 25.1 min on 8 cores at commit 6dc88e1 (red: the logic fault of
    note 57), and 180.3 and 26.6 at commit c635738 (green), whose benches and circuits are the
    same: the machine's own speed moved the figure by 10% between two checks an hour apart
    (each bench's run folders took 4% longer in all, tune, fsk and model_cal 6-10%). Against
    that spread the planted fault model_gm_high, which reran the model bench at four corners
    (about 7 CPU-minutes), now aims at an own row at one corner, ith_error_ss_hot (the locked
    ith_error's figure and limit at ss_hot, which shares its run). Steps tried and dropped: tune
    at 97.3 and 113.7 ps in place of 80 ps took 144 and 138 s against 133 s (its step is set by
    the error control, not by the cap), with reach 9.524 and 9.531 MHz against 9.519; KLU in
    place of Sparse cut a calibrate slice by 5% only (matrix load, the devices' evaluation,
    is 72% of the time). The check of commit 0f8d449 (model_gm_high at one corner) then took
    180.4 CPU-minutes and 27.3 min: the machine had slowed further (the same 3 µs calibrate
    slice took 41.5 s of CPU at 01:50 and 53.0 s at 04:48; each bench's run folders in the three
    checks summed 162, 169 and 174 minutes). A third attempt: a narrow-band noise source,
    i = sigma (nI cos 2π f t − nQ sin 2π f t) about 444 MHz with 5 ns holds for nI and nQ
    (Rice's form; 50 times fewer breakpoints than 0.0997 ns, the density within 0.41 dB over
    410–478 MHz): the slice's time points fell from 57411 to 49127 and its iterations by 13%,
    but the B-source's evaluation at every iteration cost as much (54.3 s against 53.0 s, run
    side by side), so it was not kept. ci_cpu stays on signoff/pending with these figures; what
    is left is the carrier benches' long settling slots (tune's 4.5 and 3.5 µs, push's and
    tank_noise's 4 µs waits), set by vvar's slow recovery (note 46), which the varactor issue's
    stiff bias is to remove. The issue's last check (commit 53e823f, comments beyond 0f8d449)
    took 193.3 CPU-minutes and 29.1 min: its benches' run folders summed 187 minutes, 15% over
    the first check's 162 for the same decks.
57. **The RTL fault was not caught** (CI check of commit 6dc88e1: faults 2 of 3). Cause: the
    logic bench's command (`make logic-test`) exited non-zero whenever a case failed, so with
    the fault signoff found no figure, and an item with no value is an error, not a failure
    ("a crash is no catch"). Fix: signoff runs `make logic-bench`, which exits non-zero only
    when the bench does not run to its end (no "failures = N" line: a compile error, a crash);
    the row logic_failures then fails on its figure (a patched copy: 4 cases, missed).
    `make logic-test` still fails on any failed case.
58. **model_cal's amplitude error moved between two checks of the same model** (found, not
    mended): +1.0 / +2.4% (ss_cold / ss_hot) in the CI check of commit 6dc88e1 and +1.2 / +4.0%
    in that of 0f8d449, with the same transistor codes and amplitudes and the same fit code
    (tt +1.9 / +2.2%, ff_cold +1.5 / +1.5%); fsk's figures moved in their sixth digit. Cause not
    found in this issue: the fit (model/fit.py, best of four starts, note 42) lands on slightly
    different parameters. The rows (±10%) hold with margin; written down for the model's next
    issue.
56. **fsk's carrier window read nothing once the tank noise was on** (the CI check of commit
    104762c, note 53). Reproduced with the 0.0997 ns source at tt: window 31, the first
    microsecond after en rises, had its first crossing 2.6 ns after its start and its eleventh
    22.2 ns later (a 450 MHz period), and no reading. Cause: the measure, not the noise. It
    predicted the window's whole periods from the first ten and then stepped down at most
    three times; after en the carrier slides by 2.2 MHz over that microsecond (f_en_00us
    445.98 against f_en_01us 444.36 MHz, tt), so the prediction from the window's first ten
    periods missed the count by more than three. Fix: the count found exactly (down while
    crossing np + 1 lies past the window's end, up while crossing np + 2 lies inside, at most
    100 steps). The same 0.0997 ns run at tt with the exact count read every window
    (f_en_00us 446.878 MHz) and printed every figure. With the 0.9968 ns source every reading at tt is the same to 1 kHz but that
    window's (445.978 against 445.985 MHz: the old search ended its count short of the end);
    fsk runs with tank noise at all four corners and fsk_tank_noise left signoff/pending.

## Issue 17: the varactors as specified, on a quiet, stable bias, with real sources

59. **nfet_01v8 varactors with their gates on vtune; the channel bias first followed the
    resistor** (review R39, R41, R44, R45). The varactors are nfet_01v8 again (issue 11 had
    made them lvt, note 43), gates on vtune (XCT, a 10 × 10 µm gate, bypasses it at the
    carrier), each channel AC-coupled to its tank node through three 26.5 µm MIM units and
    biased at vch through 30 kΩ. A C–V sweep of one 5 × 0.5 µm finger with its channel at
    0.3 V (gate swept, .ac at 434 MHz, one deck a corner) put the step's middle at Vg = 0.85 V
    (tt), 0.93 (ss_cold), 0.76 (ss_hot), 0.85 (ff_cold): no gate bias above the supply is needed.
    vch = vm − Vgs(XMR), XMR a replica follower. The first cut made vm = Im·RM (0.5 µA, then
    0.6 µA, into res_high_po): on the schematic core vm read 0.71 V at ss_cold and 1.01–1.11 V at
    ss_hot (res_high_po's resistance rises with temperature), so vch fell to 0.03 V at ss_cold
    and the step's middle to 0.69 V. Fix: vm = Im·RM + Vgs(XMD), XMD a diode of the same device
    at XMR's current density, so that vch ≈ Im·RM (0.27–0.37 V over the corners) and the
    resistor's positive temperature coefficient offsets the threshold's negative one: the middle
    at 0.86–0.88 V on the schematic core and 0.87–0.95 V on the extracted core at every corner
    and supply end (vtune_sweep, this issue's drawn core). No loop is left in munco_vref, so
    there is no loop to show stable: the locked row vref_loop_pm has no bench and stays on
    signoff/pending until the lock withdraws it (review R34). Size: 32 fingers a side gave
    24–32 MHz of small-signal span inside 0.3–1.5 V at trim 3, 20 fingers 17–23 MHz (schematic,
    four corners); 24 fingers give 13.5–16.1 MHz (3.1–3.7%) on the extracted core, and tune's
    reach, worse coil end, 1.85 MHz (ss_hot) to 5.83 MHz (ff_cold), least overlap of
    neighbouring codes 2.0 MHz (tune at the four corners, this commit's extracted core): the
    locked reach holds, the 3 MHz goal of review R44 is missed at ss_hot and tt (1.85, 2.39 MHz).
    The MIM went from four units to three a side (5.5 times the varactor's Cmax with its
    junction); the fixed trim MIMs from 17.6 to 18.4 µm, which put the schematic core's carrier
    at trim 3, 0.9 V, tt at 464.1 MHz against 464.4 with the 64-finger lvt varactors.
60. **A probe label made a net of its own, and every operating point of the extracted core
    failed** (found on this issue's first extraction). Cause: layout/munco_core.tcl's label vch
    was placed off the vch line, on no shape of that net, so Magic made a net vch with
    capacitors only; ngspice's operating point found a singular matrix, fell to gmin stepping
    and returned a false state (vm 0.50 V, vch 0.07 V at tt on 1.62 V), and vtune_sweep's C–V
    middle moved with the supply (0.56 V at 1.62 V, 0.85 V at 1.98 V, tt). Fix: the label on the
    vch line itself; cp, cn and vch are now named nets of the extracted core (xc.cp, xc.cn,
    xc.vch), which tank_noise and chan_low probe.
61. **The bias's FM term is 9–14 dB over the tank's, and |KVCO| at 0.9 V stays over 15 MHz/V**
    (review R35, R36, R42, R43; rows gate_margin_100k and kvco_09, both on signoff/pending).
    tank_noise on this issue's extracted core, code 12: |K| at 0.9 V 29.0 / 32.2 / 21.0 /
    37.7 MHz/V (tt / ss_cold / ss_hot / ff_cold; 42–82 with the gate-biased lvt varactors), the
    noise at the varactors' control voltage v(vtune) − (v(cp) + v(cn))/2 at 100 kHz 99.9 / 90.8 /
    99.8 / 96.9 nV/√Hz with the 10 kΩ data source made noiseless, the source's own share
    11.3–14.7 nV/√Hz; the bias's term −93.8 / −93.7 / −96.6 / −91.8 dBc/Hz against the tank's
    −105.9 / −107.5 / −105.9 / −105.5: margins −12.1 / −13.8 / −9.3 / −13.7 dB, against +6
    (−25.3 to −27.0 before). The data source's term, −110.4 to −113.2 dBc/Hz. Shares at tt from
    .noise with each device's contribution (schematic core, 100 kHz): vm's mirror XMM1 66 nV,
    XMF's current through XMR's 1/gm 40, vnw's mirror XMNW 30 and the DAC's reference 17 (both
    through the tank's common mode and the MIMs), XMR 29, XMP1 and XMP2 27 each, the source 13,
    RM 12, each 30 kΩ 11. Attempts: (1) XMR of 2/0.5 µm: 145 nV/√Hz, its flicker noise the
    largest share (105 nV); 20/4 µm: 100 nV. (2) The mirrors at L = 8 µm for less current
    noise: the mirrored current rose from 0.35 to 0.59 µA (the DAC's reference unit is 2 µm
    long) and vm to 1.29 V; not kept. (3) By hand: vm's node at 100 kHz is XCM's 130 kΩ (12 pF,
    the area the core has), so any current source of 0.35 µA into it leaves about 40 nV/√Hz; at
    K = 21–38 MHz/V a term 6 dB under the tank's needs 10–13 nV/√Hz at the varactors, which the
    data source alone (11–15 nV/√Hz) nearly fills. The lever is K (review R42: 15 MHz/V at
    0.9 V), and K is held up by the span: fsk at tt reads |K| 28.6 MHz/V at 0.9 V and a ratio of
    9.0 between the walk's steepest and flattest intervals. kvco_09's attempts: (a) one
    C–V step sized for the locked reach: the step's slope at its middle is 2.0 times its ΔC per
    volt (one finger, L = 0.5 µm, tt), so a span of 13 MHz inside 0.3–1.5 V asks about
    26 MHz/V at the middle; 24 fingers read 21–38 MHz/V (tank_noise) and 28.6 (fsk, tt);
    (b) a shorter channel: L = 0.25 µm has the same normalised slope, 2.1 per volt; (c) steps
    staggered by length on one channel tap (review R43): the middles lie at Vg = 0.85, 0.77,
    0.72 and 0.68 V for L = 0.5, 1, 2 and 4 µm, 0.17 V apart at most, which lowers the peak
    slope by about 11%; separate taps multiply the loss or the noise (R43). Both rows stay on
    signoff/pending with these figures.
62. **The enable edge pulls the channels below ground** (review R45; row chan_low). With en low
    the tank's common mode idles near vdd (no tail current); en's edge drops it by about 0.44 V
    within 10 ns, faster than the 30 kΩ can follow, and the MIMs take the channels down with it
    while the swing builds (benches/chan_low.sp, schematic core, ss_hot, 1.98 V): lowest point
    −0.038 V at code 14 (307 mV), −0.097 V at 16, −0.232 V at 20, −0.301 V at 22 and −0.534 V at
    code 31 (770 mV), against −0.3 V; the data edge 1.5 → 0.3 V is milder (+0.143 to −0.068 V).
    R45 had estimated −0.14 V for the edge. The row now runs at code 18, two codes above
    calibrate's final code at ss_hot on 1.98 V (16, 259.9–267.2 mV; one calibrate run of this
    commit): −0.145 V on the extracted core (amp 320 mV). An always-on 0.5 µA sink on the tank
    (two nfet_01v8 of 1/2 µm from ibias), which keeps the idle common mode near its working
    level, lifted the lowest point from −0.534 to −0.457 V at code 31 and from −0.232 to
    −0.130 V at code 20 (schematic); not kept, since the calibrated amplitudes pass without it.
63. **The kit's standard-cell drivers cost a third of calibrate's CPU** (review R38). The FSM's
    outputs and en now reach the analog blocks through kit cells as transistors
    (analog/munco_tx.spice). The first cut, buffers (buf_4 on en and d4, buf_2 on the other
    eight and on done and fail, 74 transistors), made each Newton iteration of a 3 µs calibrate
    slice 1.72 times as long for the same 57.4k time points (schematic core, tt): calibrate
    383 s against 214 s, fsk 865 s against 539 s. Now inverters behind inverting bridges (inv_2
    on d4, inv_1 on d3..d0, det_rst, cmp_clk and det_en), buf_2 on en, none on done and fail,
    which reach no analog block: 22 transistors. Calibrate at tt, 1.8 V, on this issue's
    extracted core: 236 s of CPU with the drivers against 182 s with ideal bridges, the same
    code 13 and cycles 43, hold 238.1–241.9 against 239.5–243.2 mV, start-up 37.3 against
    36.4 ns, power 172.1 against 172.2 µW. ngspice's device bypass (`.option bypass=1`) cut that
    run to 202 s but moved the hold to 235.0–240.4 mV and the power to 174.5 µW; not kept.

## Issue 12: the detector and comparator drawn, idle and sleep

64. **The comparator's SR latch has a balanced state, and an operating point finds it** (review
    R29; bench standby). With en low the latch's precharge holds ox and oy high, so oxb = oyb = 0
    and both NOR gates of the SR latch see only each other: besides its two stable states the
    pair has a balanced one, q = qb at mid-rail, and ngspice's operating point lands there. The
    first standby run read 16.1 µA in sleep at ss_hot (125 C, 1.62 V; 8.06 µA through each NOR
    gate, every other device in the transmitter under 1.5 nA) and 47.6 µA at ff, 125 C, 1.98 V;
    a transient from that point stays there, having no noise to tip it. On silicon noise tips it
    at power-up, but which way is not defined. Fix (analog/munco_cmp.spice): enb clears q while
    en is low, an NMOS XA5 on q and a PMOS XA6 in series with q's pull-up stack, so q = nor(oxb,
    qb, enb): sleep then reads 0.028 µA at ss_hot and 0.75 µA at ff, 125 C, 1.98 V (schematic
    detector and comparator, extracted core). The FSM reads q only after a decision, with en
    high, so the clear changes no figure of the calibration.
65. **The detector's drawing: open resistor ends, doubled contacts, and a tight input load**
    (layout/munco_envdet.tcl; `signoff run signoff/envdet.toml`). (a) The kit's resistor
    generator leaves a snake's ends without metal: RB's ends were open and LVS failed ("port en
    lacks 1 res_high_po end"); a contact and a metal1 pad now end each snake, as the core's XRM
    has. (b) A second li-to-metal1 contact painted over a generator's own split its tiles, and the
    GDS's cuts came out too close (12 KLayout ct.2 and 18 Magic mcon.2 errors, none in Magic's
    DRC of the layout itself); only the bare snake ends get one. (c) An nf = 2 switch puts one
    finger's gate contact at the top and the other's at the bottom: the reset switches are two
    single-finger cells. (d) Metal3 within 1.0 µm of a MIM (capm.11, 1.34 µm) and 0.3 µm from
    its bottom plate (met3.3d), a ring's metal1 0.06 µm short of the vss line (met1.2), and gate
    contacts under metal1's least area (met1.6): moved, joined and patched. (e) RB extracts in
    steps of about 4 µm with the segment length; 16.425 µm segments give 661.4 µm for the
    schematic's 660 (LVS: within 1%). (f) The first cut loaded each tank side with 18.7-19.7 fF
    against 20 (16.9 fF on the schematic at tt): the wiring added 2.2 fF, 0.62 fF of it between
    the two tank drops that run side by side. A jog spreading the drops cut that coupling by
    0.08-0.12 fF but added 0.03-0.31 fF to the total (the bench holds tankn at AC ground, so
    coupling and ground count alike), and drops on metal2 added 0.09-0.13 fF (via pads): both
    dropped. Gate contacts at one end of the followers only, shorter drops and minimum-width
    drops took 0.21 fF off: 18.5-19.5 fF. (g) The first common-centroid sink row, ten fingers
    on one diffusion (dummy E R dummy B B dummy R E dummy), failed LVS: a dummy sharing a strip
    with env or rep is an off transistor from that net to vss, which the schematic lacks. The
    row is now three diffusions, [dummy E] [R B B R] [E dummy], every env and rep drain at a
    diffusion's end. The hold nodes gain 55-58 fF each under the MIMs' top plates, 5.5% of the
    hold capacitance (settling 191 → 196 ns at tt, first cut).
66. **The comparator's wiring set its systematic offset and slowed its decision**
    (layout/munco_cmp.tcl; `signoff run signoff/cmp.toml`, bench offset without mismatch at
    1.62 V). (a) The gate track of ev ran from the left end to XP4 only: it coupled 0.39 fF into x
    against 0.16 fF into y, +1.8 to +2.8 mV of systematic offset, three corners outside the plan's
    ±2 mV. Every track that reaches the middle band is now drawn symmetric about the axis:
    −1.1 to −1.3 mV. (b) ox's track lay beside qb's over its whole length and oy's did not (9.97
    against 9.0 fF): the middle gate tracks are now in the order q, ox, oy, qb, ox 10.09 and oy
    10.06 fF, offset −0.27 to −0.35 mV. (c) The first quad mirrored inp onto thp, so inp and inn
    coupled unequally to x + y and the kick on the detector's holds reached 197-336 µV; with
    XI3 and XI4 swapped the mirror maps inp onto inn: 146-188 µV (the schematic's 35 µV; limit
    1000). (d) Not mended: the drawn comparator decides in 15.1 ns against the schematic's 10.6
    ns at tt (cmp_cm), and at a common mode of 1.2 V it makes no decision within cmp_cm's 50 ns
    (the FSM gives it a 200 ns clock cycle). Removing x and y's wiring capacitance from the deck
    gave 12.7 ns; the ~11.3 fF on each of x and y (3.3 fF to vss, the rest to the input gates
    under them) would need the latch nearer the quad. Cutting ox and oy's wiring by 13% (a
    track each on its own half, 2.7 → 1.4 fF between them) moved the decision 1%.
67. **With all three cells extracted, two rows and the CI budget slipped** (CI check of commit
    b82becf; open, no fix yet). calibrate and fsk took about 30% more CPU a run (calibrate 11
    runs 50.5 run-folder minutes against 36.3-39, fsk 4 runs 47.5 against 29-36), and CI 205.0
    CPU-minutes against 180. fsk_settle_en at ss_hot rose from 1.9 to 2.2 µs (limit 2), and
    the detector's env − rep spread at ss_hot reads 3.416 mV against the yield's 3.41 (2.89 on
    the schematic; the draws now fall on each finger). Causes not traced; all three stand on
    signoff/pending with these figures. One calibrate run at tt with the kit's driver cells back
    as schematic, timed while CI ran beside it, gave no usable comparison.
