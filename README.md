# munco

munco is a self-calibrating 433.92 MHz FSK transmitter core on SKY130 for tyre, shaft and
bearing sensor chips. A complementary cross-coupled LC VCO (nfet_01v8_lvt and pfet_01v8 pairs)
runs on an off-chip 47 nH coil; inversion-mode nfet_01v8 varactors, gates on Vtune, carry the data,
and three static pins trim the carrier with a switched MIM bank. At every power-up a
successive-approximation FSM finds the lowest tail-current code of a 5-bit DAC at which the
tank clears an amplitude threshold, and adds two LSBs: the oscillator then runs at the lowest
safe current the chip finds for itself. The code found is kept until rst_n falls. It suits the
temperature and supply at which it was found: pulse rst_n low before a transmission whenever
either may have moved since the last search, since a code found cold or on a high supply leaves
the tank under 150 mV hot or on a low supply. After done, en only gates the tail at the kept code
and does not start a new search. The core (VCO, varactors, their bias, trim bank and
tail DAC), the envelope detector and the comparator are drawn in Magic and signed off on their
extracted netlists (issue 12); the FSM is RTL.

```
           off-chip (bench): 47 nH, Q 20, Cp 0.319 pF; 100 fF to vss on each side
   tankp ──────────────┬─────────────────────────────────┬──────────── tankn
 ┌ munco_core (drawn) ─┼──────────────────────────┐      │
 │ munco_vco: nfet_01v8_lvt + pfet_01v8 pairs     │  munco_envdet: 2 followers -> hold C (env)
 │   (PMOS n-well forward-biased on vnw), 24-     │   replica on tank CM -> equal hold C (rep)
 │   finger nfet_01v8 varactors, gates on vtune,  │              │ env, rep
 │   channels MIM-coupled and biased at vch       │  munco_cmp: PMOS-input double-tail latch,
 │ munco_vref: vch = vm − Vgs(replica), no loop;  │   q = (env − rep) > (thp − thn)
 │   vnw, released by en                          │              │
 │ munco_trim: 3-bit cap_mim_m3_1 bank (t2..t0)   │              │
 │ munco_dac: 5-bit binary NMOS tail (d4..d0, en),│              │
 │   reference at the tail's level                │              │
 └──────────────── ibias ────────────────────────┘              │
        d4..d0  <──  munco_cal (SystemVerilog FSM in ngspice's d_cosim)  <── q, clk 5 MHz,
  (kit inverters)    det_rst, cmp_clk, det_en, done, fail                     rst_n, en
```

## Results

Figures from `signoff run signoff/munco.toml` in the CI check of commit 142487b (`bash .ci/run`
in a fresh clone beside the project with an empty HOME, 8 cores, 2026-12-24: SIGNOFF PASS for
signoff/core.toml, SIGNOFF OPEN for signoff/munco.toml with only the items of signoff/pending,
the four planted faults caught; 170.1 CPU-minutes of user time and 25.9 minutes), on the
**extracted core** (Magic's C-only extraction of the drawn munco_core, fingers merged,
layout/extract_core.tcl) with the detector, comparator, the kit's driver cells and the FSM as
schematic, transistors and RTL, and on the **model** where the row says so. The bench threshold
is 29 mV (benches/vthr.spice). Limits are the specification's; the own rows are the project's
(signoff/munco.toml). Every bench drives Vtune through a 10 kΩ source, and the FSM's outputs and
en reach the analog blocks through kit standard cells (issue 17). The varactors are nfet_01v8 on
their channel bias since issue 17: the same trim code now sits lower in amplitude, and the
calibration ends one to two codes higher than before (13, 13, 16, 11).

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| calibration length (cycles) | ≤ 45 | 43 | 43 | 43 | 43 | met, extracted core |
| least amplitude in the 1 µs hold (mV) | ≥ 150 | 238.1 | 218.5 | 242.5 | 244.1 | met, extracted core |
| greatest amplitude in the hold (mV) | ≤ 600 | 241.9 | 221.0 | 250.4 | 248.2 | met, extracted core |
| final code | | 13 | 13 | 16 | 11 | |
| supply power after calibration (µW), tt only | ≤ 320 | 172.1 | | | | met, extracted core |
| start-up from en to 90%, after 0.5 µs with en low; longer after a long power-down, within the 1 µs limit (ns) | ≤ 1000 | 37.3 | 61.8 | 36.9 | 33.3 | met, extracted core |
| 433.92 MHz reach, worse coil end, at tail code 20 (MHz) | ≥ 0 | 2.39 | 3.74 | 1.85 | 5.83 | met, extracted core |
| comparator offset σ, 50 samples, 1.62 V (mV) | ≤ 8 | 2.83 | 3.03 (own row) | 2.88 (own row) | | met (the comparator's schematic) |
| model Monte Carlo yield, 500 samples, 1.62 V (%) | ≥ 99 (goal 99.8) | | 100 | 100 | | met, model with measured mismatch |
| model's threshold-current error (%) | ≤ 15 | 0.41 | 0.51 | 0.41 | 0.54 | met, model against extracted core |
| own: model against transistors, code difference / hold amplitude error (R11) | 0 / ±10% | 0, +0.8% (stretch) | 0, −0.1% | 0, +1.1% | 0, +0.9% (stretch) | met at every corner |
| stretch: calibration at 1.5 V, least / greatest amplitude (mV) | 150–600 | 222.2 / 226.2 | 199.0 / 202.8 | 235.0 / 243.1 | 220.0 / 223.3 | met, extracted core (43 cycles, codes 13, 13, 16, 11) |
| stretch: amplitude spread across corners | ≤ 2 | 250.4 / 218.5 = 1.15 | | | | met |
| own: C-V middle at 1.62 / 1.98 V (V) | 0.7–1.1 | 0.887 / 0.911 | 0.922 / 0.948 | 0.901 / 0.924 | 0.869 / 0.892 | met, extracted core |
| own: supply pushing at Vtune 0.9 V, 1.62 / 1.98 V (MHz/V) | ±5 | 2.92 / 2.50 | 4.68 / 2.95 | 2.32 / 1.96 | 3.74 / 3.23 | met, extracted core |
| own: transmit state, amplitude over Vtune 0.3–1.5 V (mV) | 150–600 | 232.2–247.8 | 212.1–228.7 | 236.6–251.5 | 238.4–254.0 | met, extracted core, with tank noise |
| own: hold drift over 10 µs (%) | ±10 | −0.11 | −0.07 | −0.27 | −0.07 | met, extracted core |
| own: carrier settled to 100 kHz after done / after en rises (µs) | ≤ 2 | 0 / 1.7 | 0 / 1.4 | 0 / 1.9 | 0 / 1.4 | met, extracted core |
| own: Vtune step 0.9 → 1.2 V, carrier 2 µs after it against its final change (%) | ±1 | −0.10 | −0.08 | −0.20 | −0.03 | met, extracted core |
| own: +50 mV, 20 ns supply step: peak deviation (MHz) / 100 kHz settling (µs) | recorded | 1.41 / 1.5 | 1.66 / 1.6 | 1.14 / 1.6 | 1.75 / 1.3 | recorded (R40) |
| own: varactor channel's lowest point, en and data edges, ss_hot 1.98 V (V) | ≥ −0.3 | | | −0.145 | | met, extracted core |
| own: \|KVCO\| at Vtune 0.9 V, calibrated code (MHz/V) | ≤ 15 | 28.6 | 31.4 | 20.0 | 39.0 | **not met** (signoff/pending) |
| own: greatest over least \|KVCO\| over 0.3–1.5 V | recorded | 9.0 | 22.8 | 4.5 | 16.9 | recorded (R37) |
| own: the bias's FM term under the tank's at 100 kHz (dB) | ≥ 6 | −12.1 | −13.8 | −9.3 | −13.7 | **not met** (signoff/pending) |
| own: tank-noise source's density over .noise's (noise_sizing) | 0.7–1.4 | 0.98 | 0.97 | 1.15 | 0.77 | met, extracted core |

The other supply end (own rows, review R18): ss_hot on 1.98 V code 16, 259.9–267.2 mV; ss_cold
on 1.98 V code 12, 211.7–215.3 mV; ff_cold on 1.62 V code 11, 226.8–230.4 mV, each in 43 cycles.
Carrier reach at the supply ends (review R13), at tail code 20: 2.21 MHz at ss_hot on 1.98 V,
5.56 MHz at ff_cold on 1.62 V; the 3 MHz goal of review R44 is missed at ss_hot and tt (design
note 59). At the calibrated code the carrier sits lower, so the margin is smaller at ss_cold and
larger at tt than at code 20. Not met, on
signoff/pending with their figures and reasons after three recorded attempts (design note 61):
|KVCO| at 0.9 V, held over 15 MHz/V by the span that the locked reach needs, and the bias's FM
term, 9–14 dB above the tank's at 100 kHz (25–27 dB above before this issue); and the locked row
vref_loop_pm, which has no loop left to show stable (design note 59). The logic, the model and
the tank's noise as in the sections below; every open item, with its reason and best figure, is
in signoff/pending.

With the detector, comparator and driver cells extracted (issue 12, CI check of commit
b82becf) every locked row but vref_loop_pm (on signoff/pending, as before) is met, with the same codes (13, 13, 16, 11) and 43 cycles: hold
237.6–241.5 (tt), 218.1–220.6 (ss_cold), 241.8–249.5 (ss_hot), 243.8–247.8 mV (ff_cold), 172.3 µW,
comparator offset σ 3.03 mV at 1.62 V (3.19 and 3.11 mV at the slow corners' levels, mean
−0.52 mV), detcmp_trip 156.1 mV; fsk_settle_en (2.2 µs at ss_hot) and envdet_mm_sigma_ss_hot
(3.416 against 3.41 mV) are not met and stand on signoff/pending (docs/review.md, sixth review).

## The drawn cells

Three analog cells are drawn, each by a short Magic script with the kit's device generators
and hand-painted wiring, and each signed off on its own (DRC in Magic and KLayout, LVS, C-only
extraction, area, one bench row): munco_core (signoff/core.toml), munco_envdet
(signoff/envdet.toml) and munco_cmp (signoff/cmp.toml). Every bench simulates all three as
extracted, and the kit's driver cells too (issue 12); the mismatch benches draw each finger of
the detector and comparator on its own.

| cell | script | size | area (budget) | its bench row (CI check of commit b82becf) |
|---|---|---|---|---|
| munco_core | layout/munco_core.tcl | 148.3 × 149.8 µm | 22212 µm² (22500) | core_varactor_mid |
| munco_envdet | layout/munco_envdet.tcl | 59.7 × 46 µm | 2746.7 µm² (3600) | 18.5–19.5 fF into a tank side (≤ 20) |
| munco_cmp | layout/munco_cmp.tcl | 38.7 × 33.1 µm | 1281.2 µm² (1600) | systematic offset −0.27 to −0.35 mV (±2) |

![munco_envdet as drawn](docs/munco_envdet_layout.png) ![munco_cmp as drawn](docs/munco_cmp_layout.png)

docs/munco_envdet_layout.png and docs/munco_cmp_layout.png: scripts/plot_layout.py on the GDS
of each script (`make layout-png`), commit b82becf. The detector: the tap resistors with their
dummies at the lower left, above them the env and replica follower pairs in two mirrored
p-wells in one deep n-well, the sinks in one common-centroid row ([dummy E] [R B B R]
[E dummy]), RB's snake, and the two 1 pF hold MIMs stacked at the right, each the other's
mirror. The comparator: the four inputs as a cross-quad of 6/5 µm fingers in one n-well with
dummy fingers at the rows' ends, the latch, its buffers and the SR latch mirrored about the
axis between x and y, the arm and reset logic at the ends, n-tap and p-tap rings.

### The core

![munco_core as drawn](docs/munco_core_layout.png)

docs/munco_core_layout.png: scripts/plot_layout.py on build/core/munco_core.gds, written by
layout/munco_core.tcl for issue 17 (the nfet_01v8 varactors on their channel bias, munco_vref
without its loop). 148.3 × 149.8 µm, 22212 µm²
against the plan's 150 × 150 µm (`signoff run signoff/core.toml`: DRC in Magic and KLayout, LVS
and extraction pass). Top: the trim MIMs split between the two sides, their switches on the
axis; middle: the varactors' coupling MIMs, three units a side (two above, one in the lower
outer place), with vm's MOS caps under them, the crossed fixed MIMs on the axis; in each lower
inner place the side's 24-finger varactor and its 30 kΩ channel resistor; then the PMOS pair in
its n-well beside an n-well guard ring on vdd (review R45) and the NMOS pair, interdigitated
with dummies on the axis, the 1 MΩ and 300 kΩ bias resistors beside them; bottom: the tail
DAC's 31 units and reference in a common-centroid array with a dummy ring, its switches and the
bias references to the right. The tank runs on two metal4
trunks, mirrored about the axis. The wiring adds about 0.23 pF differential to the tank, 8% of
its 2.86 pF; the fixed MIMs were cut from 19.4 to 17.6 µm to absorb it.

## History

The first cut (issue 2) calibrated at all four corners on the schematic. Its review and this
issue's runs found, in order (each in docs/design-notes.md with its figures):

1. The tail DAC gave 0.90 of 8 × 6 µA at ss_cold: its reference diode sat at 0.65 V while the
   units sat at the tail's 0.12 V. The reference unit now works at the tail's level (a wide
   lvt device holds its drain at 0.1 V): 1.01–1.08 of code × 6 µA (note 19).
2. At 1.5 V the stretch calibration ended at code 31 with 817 mV: Vgs_n + Vsg_p left the tail
   10–31 mV at ss_cold, so no DAC could help (note 20). The PMOS pair's n-well is now
   forward-biased 0.31–0.40 V from vdd − 2 µA × 150 kΩ: the stretch calibrates at every corner
   (note 21).
3. The body bias let the tank swing harder at the tune bench's code 20 and opened gaps between
   trim codes at ss_hot on 1.98 V: the varactors went from 48 to 64 fingers behind larger
   coupling MIMs (note 22).
4. The coupling MIMs exceeded what the kit draws: four 26.5 µm units a side (review R23).
5. Drawn, the carrier fell 11–22 MHz (wiring and plate fringes): the fixed MIMs shrank to
   17.6 µm (note 25). The extracted netlist, finger by finger, ran nine times slower than the
   schematic; the benches take Magic's extraction with parallel fingers merged (note 26).
6. One threshold file (R15), the benches reading the drawn core through its ports (R17), the
   supply ends as rows (R18), the README's commands on a fresh machine (R20), and mismatch
   benches of the comparator, detector and DAC for the yield (R21).

The model issue then built the envelope model, its yield, the logic flow and the tank's noise:

7. The model's first fit put the amplitude 8–14% above the core's in the calibration: the
   core has a slow state (its amplitude at one code falls by 8% over 10 µs, time constant
   about 4 µs). The fit's bench now starts with a calibration-like history and the model
   carries a slow state that raises the tank's loss (note 30).
8. With the threshold at 26.7 mV the model's calibration ended one code low at tt and ss_cold:
   both corners decided on a knife's edge (trial amplitudes within 1–3% of the trip). The
   threshold moved to 29 mV, chosen for the yield's corners (review R21), and detcmp_trip was
   re-centred on the new trip point at tt, 156.8 mV; the transistors kept their codes
   (note 31).
9. Two FSMs in one netlist crash ngspice, and the yield's samples in one process (alterparam,
   reset) gave wrong FSM decisions in 1–8% of the runs after the first, the FSM alone too;
   each sample now runs in its own small ngspice process, 500 in about 90 s (notes 29, 38),
   which the plan now takes as the design.
10. Calibrate's noise was sized 4–5 dB low by hand from 4kT/Rp; it now comes from a .noise run
    of the tank at the four corners (benches/tank_noise.spice, row noise_sizing; note 35).
11. The gate-level test of the flow's netlist failed every case at unit delays of 1 ns (the
    cell models delay only flops): 0.1 ns (note 33); the flow's KLayout deck skipped the
    front-end rules: a run-time copy turns them on (note 34).
12. The mismatch decks' own seeds were ignored after the header (ngspice keeps the first
    `.option seed`): they now stand before it (model/mismatch.py).

The carrier issue (issue 11) then made the carrier trustworthy:

13. The tune bench read the carrier 250 ns after a common-mode .ic, with the varactor gates
    still relaxing, and without the detector on the tank (reviews R24, R25): at ss_hot on
    1.98 V the reach read 0.87 MHz where a settled carrier gives 9.4 MHz. The carrier benches
    now start from the operating point with a differential kick, carry the detector, read each
    carrier in two windows and correct the trapezoidal rule's warping (design note 49).
14. The supply pushed the carrier by 19–46 MHz/V: vvar needed 1.5–1.75 V with nfet_01v8
    varactors and clipped against vdd (R26). The varactors are now nfet_01v8_lvt and vvar =
    v(ibias) + Vgs of an lvt diode, held by a low-dropout loop: pushing 0.4–1.7 MHz/V, the
    C-V middle 0.87–0.92 V at every corner and supply end, both references 2.4–2.7 µA instead
    of 10 µA (note 43). Redrawn in the core's lower right corner (note 47).
15. After done the carrier settles within 2 µs now; after en it still takes 2.0–2.9 µs (R27,
    note 45), and the gates' FM noise stays 25–27 dB above the tank's term at 100 kHz (R28,
    note 44): both open after three attempts.
16. calibrate had run without its tank noise since the model issue (a trrandom source with a
    delay never moves in ngspice 45); it now has it (note 48). CI's CPU was halved bench by
    bench against each bench's figures (note 51).

The CI issue (issue 16) then brought CI inside a 2-core machine's budget:

17. With calibrate's noise on, CI took 570 CPU-minutes (review R32): a zero-order-hold source
    is a breakpoint at every 0.1 ns step, and they tripled calibrate's time points. One noise
    source for calibrate and fsk now steps every 0.9968 ns, its sinc² loss at the carrier put
    back, checked against .noise at every corner (noise_sizing): calibrate at tt in 177 s of
    CPU against 421 s. tt then ends at code 11, not 12: its trial at code 9 decides on the
    noise's realisation (design note 54). push and tank_noise step at 63.4 ps like the other
    carrier benches, and the faults aim at one run each (note 55). CI then took 164–193
    CPU-minutes and 25–29 min on 8 cores over four checks, the machine's own speed deciding
    where: at and over the budget's line, so ci_cpu stays on signoff/pending.
18. fsk's carrier window after en read nothing with the noise on: its period count was
    predicted from ten periods while the carrier slides. The count is now exact, and fsk runs
    with tank noise (note 56).
19. Four planted faults, as the specification asks (review R33): q_stuck_low (a circuit, now
    one calibrate run), model_gm_high (the model, now one model run), pair_pattern_slip (the NMOS pair's
    interdigitation pattern in layout/munco_core.tcl, caught by the core's LVS) and
    final_code_carry (the final code's sum five bits wide in rtl/munco_cal.sv, caught by the
    FSM's bench).

The varactor issue (issue 17) then put back the specification's varactor device, on a quiet,
stable bias, with real sources:

20. The varactors are nfet_01v8 again, their gates on vtune and each channel AC-coupled to its
    tank node and biased at vch = vm − Vgs of a replica follower (review R39): no bias above the
    supply is needed. The first bias cut let vch follow res_high_po's temperature coefficient
    down to 0.03 V at ss_cold; a diode at the replica's current density now lifts vm by one Vgs,
    so vch ≈ Im·RM, whose rise with temperature offsets the threshold's fall: the C–V middle at
    0.87–0.95 V at every corner and supply end. munco_vref has no loop left; vref_loop_pm stays
    on signoff/pending until the lock withdraws it (design note 59). The core was redrawn: 24
    varactor fingers a side, three MIM units, vm's filter under the MIMs, an n-well guard ring
    on vdd beside the PMOS pair.
21. The bias's FM noise fell from 25–27 dB over the tank's term at 100 kHz to 9–14 dB over it,
    and |KVCO| at 0.9 V from 42–82 to 20–39 MHz/V; both rows stay open after three attempts:
    the span that the locked reach needs holds K up, and vm's mirror noise into the 12 pF the core
    has room for sets the floor (note 61). The carrier now settles within 1.4–1.9 µs after en
    rises (2.0–3.1 µs before): fsk_settle_en left signoff/pending.
22. A probe label placed off its net made a net of capacitors alone in the extraction, and
    every operating point of the extracted core failed (note 60).
23. Vtune comes through 10 kΩ in every bench, and the FSM's outputs and en through kit
    standard cells as transistors (review R38). Buffers made calibrate 1.7 times as slow;
    inverters behind inverting bridges cost 1.3 times (note 63). tune's first slots and push's
    and tank_noise's transients were cut to what the faster channel bias needs, and CI took
    170.1 CPU-minutes and 25.9 minutes in the check of commit 142487b.
24. En's edge pulls the varactor channels below ground as the tank's common mode drops: −0.145 V
    two codes above the calibrated amplitude at ss_hot on 1.98 V, −0.534 V at code 31 (note 62).
25. The detector and comparator were drawn (issue 12; design notes 65 and 66). The
    comparator's first layouts carried 1.1-2.8 mV of systematic offset from asymmetric wiring
    (a gate track drawn on one side only, ox beside qb and oy not); drawn symmetric, −0.3 mV.
    The drawn comparator decides in 15 ns against the schematic's 10.6 (its x and y wiring).
26. A standby bench (review R29) found the comparator's SR latch in its balanced state at the
    operating point, 16 µA in sleep; en now clears q (note 64). Idle 8.0-8.8 µA and sleep
    0.03-0.75 µA for the transistors, and the FSM's cells about 3.7 µA at 125 C by the kit's
    Liberty carried from 100 C.
27. With every cell extracted, calibrate and fsk take about 30% more CPU a run: CI took 205
    CPU-minutes, over the 180-minute line; and two rows moved out of their limits,
    fsk_settle_en at ss_hot (2.2 µs) and the detector's mismatch at ss_hot (3.416 against
    3.41 mV). All three are open on signoff/pending.

![amplitude against code, model and core](docs/model_amplitude.png)

docs/model_amplitude.png and docs/carrier_vtune.png: scripts/plot_model.py on the bench `model`
at the four corners in the CI check of commit 142487b (`make docs-plots
MODEL_RUN=<that check's build/signoff/munco/spec/model>`): the core's amplitude against code and the model's on
the same code sequence; the carrier against Vtune for each trim code (docs/datasheet.md).

![calibration at tt](docs/calibrate_typ.png)

docs/calibrate_typ.png: scripts/plot_calibrate.py on the calibrate run of `make docs-plots` at
tt, 1.8 V, 27 C, on the extracted core (the circuits of commit 142487b, the tank noise of design
note 54): the tank's differential voltage through the five trials (codes 16, 8, 12, 10, 11; the
trial at 8 dies away, the VCO keeps running between the others), the final code 13, the hold
at 238–242 mV, en low and the restart.

## Set-up

    make typ      # the whole transmitter calibrating in ngspice at typical (VDD=, TEMP= override)
    make test     # what CI runs: GDS, extraction, the model's .osdi, the core's sign-off, then the whole sign-off

Both make (or reuse) everything they need under build/: a Python venv with numpy, scipy and
matplotlib, the FSM's d_cosim library, the core's GDS and its extracted netlist, and (`make
test`) the model's compiled Verilog-A, build/model/munco_vco.osdi. `make typ
VDD=1.62 TEMP=-40` overrides the supply and temperature; a value that is not a number, or a
missing PDK_ROOT, stops before any simulation. `make typ` draws its waveform in
build/calibrate_typ.png; nothing under docs/ changes (`make docs-plots` refreshes the two
committed plots). `make core` builds the GDS, runs the core's sign-off (DRC, LVS, extraction,
area) and reruns calibrate and tune on the extracted core at tt; `make corners` runs calibrate
and tune at every row's corner and the mismatch benches with 50 samples; `make logic-test` runs
the FSM's Icarus bench.

`make logic` runs that bench on the RTL, then `make logic-flow` (signoff's bench logic_flow,
review R19): munco_cal through the OpenROAD flow ($FLOW_HOME, flow/config.mk and
flow/constraint.sdc) on sky130hd at 5 MHz with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
−40 C) Liberty in one session, KLayout's DRC of the GDS (the flow's sky130hd deck, front-end
rules on), and the same bench on the flow's final netlist. It works in build/logic and
build/flow on two threads, in about 3 minutes, and prints flow_failures (routed DRC errors,
antenna nets and DRC errors of the GDS; a failed step prints no figure and exits non-zero), the
worst setup and hold slack over both corners, their violation counts, gate_failures, the cell
count and area. On this branch's last run (`signoff sim signoff/munco.toml logic_flow --corner
tt`): no DRC or antenna error, setup slack 156.5 ns, hold slack 0.237 ns, no violation, 57 of 57
cases passed on gates; 204 cells (27 registers, 46 taps), 1591.5 µm² of cells in a 3750 µm² die.
The flow's own `make lvs` fails as installed and is not run: the gate-level bench checks the
netlist's function instead.

`make model` fits the Verilog-A envelope model (model/munco_vco.va, compiled with OpenVAF into
build/model/munco_vco.osdi by `make model-osdi`) at every corner and runs two command benches:
`model` (model/ith.py: the fit, then the oscillation-threshold tail current of the transistors
by bisection on ibias at code 8 through munco_core's ports, and the model's by the same
bisection; prints ith_error_pct) and `model_cal` at ss_cold and ss_hot (model/model_cal.py:
the transistor calibrate deck through the sign-off's netlist and the model's calibration in the
same run; prints code_diff and amp_error_pct, review R11 and R16). The fit (model/fit.py)
simulates the cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in the bench's run folder:
the core's admittance and vdd current against trim, Vtune and code (.ac, operating points),
the oscillating core stepped through the codes around threshold after a calibration-like
history (the amplitude and its slow state), the detector's env − rep against amplitude and
time, and the comparator's trip point; numpy and scipy fit the parameters. Nothing is cached
or shared between benches. `make yield` runs the bench `yield` at ss_cold and ss_hot on 1.62 V
(model/mc_yield.py): the refit, the spread of the comparator's offset, the detector's env − rep
and the DAC's bits measured with the project's own seeds through the header (model/mismatch.py,
50 instances a deck), then 500 seeded samples of the whole calibration on the model, with the
same FSM in d_cosim, each sample in its own small ngspice process (model/calib.py,
model/munco_tx_model.spice; design note 38); it prints pass_pct and the worst sample's figures.

The project needs these tools of its machine: the sign-off command `signoff` (the project's
sign-off, which runs every bench and judges every row), Magic with the sky130A kit's magicrc
(layout and extraction), KLayout's Python module ($PYTHON_EXE, for the layout picture), ngspice
45 with XSPICE's d_cosim and OSDI, OpenVAF (the model), Verilator (through ngspice's vlnggen) and Icarus Verilog, the
OpenROAD flow under $FLOW_HOME (OpenROAD, Yosys, KLayout), the sky130A kit under $PDK_ROOT, and
Python 3 (the Makefile's venv installs numpy, scipy and matplotlib).
`make test` runs four sign-offs, signoff/core.toml, envdet.toml and cmp.toml (each drawn cell
alone) and signoff/munco.toml (everything); each ends in one line, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that every miss is listed, with its reason, in signoff/pending, which CI
prints.

## Pins of the core (munco_core, drawn)

| pin | what |
|---|---|
| tankp, tankn | tank nodes: the off-chip coil across them |
| vtune | FSK data, 0.3–1.5 V, the varactors' gates: carrier falls as vtune rises |
| ibias | 6 µA into the chip from vdd: the DAC's LSB and both bias references |
| d4..d0 | tail code from the FSM |
| t2, t1, t0 | static coarse trim: carrier falls as the code rises |
| en | gates the DAC's branches |
| vdd, vss | 1.62–1.98 V (1.5 V as a stretch) |

## Key parameters

| part | size | why |
|---|---|---|
| NMOS pair | nfet_01v8_lvt 36/0.15 µm, 12 fingers | weak inversion, low Vgs for the tail's headroom |
| PMOS pair | pfet_01v8 120/0.15 µm, 20 fingers, n-well at vdd − 0.31…0.40 V | gm_p near gm_n; the forward body bias lowers Vsg by about 0.1 V |
| varactors | nfet_01v8 120/0.5 µm (24 × 5 µm) a side, gates on vtune, channels behind 3 × 26.5 µm MIM units, 30 kΩ to vch | tuning span 3.1–3.7% of f inside 0.3–1.5 V at trim 3, small-signal (vtune_sweep, design note 59), sized for the locked reach over the 10.7 MHz trim step; coupling at 5.5 × Cmax with the channel's junction |
| munco_vref | vch = vm − Vgs(XMR), vm = 0.35 µA × 1 MΩ + Vgs(XMD): a replica follower (nfet_01v8 20/4 µm, 1.2 µA), no loop; vnw = vdd − 1.0 µA × 300 kΩ, released by en | C-V middle 0.87–0.95 V at every corner and supply end on the extracted core; 2.9 µA for both references (note 59) |
| trim bank | 11.5 µm MIM units, 1/2/4 a side; fixed 2 × 18.4 µm crossed | 1.66–2.46% of f a code, 6.9–10.9 MHz (tune at each corner, CI check of 142487b); the fixed part absorbs the drawn wiring and the varactors' mean capacitance |
| tail DAC | 31 units of nfet_01v8 24/2 µm, reference at the tail's level | delivers 1.045–1.094 of code × 6 µA at codes 8, 16, 31 under the oscillating VCO at ss_cold (dac_headroom, CI check of 1240220) |

## Files

| folder | what |
|---|---|
| analog/ | one SPICE subcircuit a file: munco_vco, munco_vref, munco_trim, munco_dac, munco_core (drawn), munco_envdet, munco_cmp, munco_tx (top, with the FSM in d_cosim) |
| layout/ | munco_core.tcl (the drawn core, Magic), extract_core.tcl (its netlist for the benches, fingers merged), munco_envdet.tcl and munco_cmp.tcl (the drawn detector and comparator) |
| rtl/ | munco_cal.sv (the calibration FSM) and its d_cosim wrapper |
| benches/ | plain ngspice decks: calibrate, tune, offset (locked rows); vtune_sweep, ith_ac, dac_headroom, envdet_curve, cmp_cm, detcmp, fsm_cosim, envdet_mm, dac_mm (design review); tank_noise (the tank's .noise, calibrate's noise sizing, the phase-noise estimate with the varactors' bias and data-source terms); fsk (the transmit state: Vtune walk, hold, settling after done and en, KVCO) and push (supply pushing) (issue 11); steps (a Vtune step and a supply step in the transmit state) and chan_low (the varactor channels' lowest point) (issue 17); core_cv (the drawn core's own row, core.toml); standby (idle and sleep, issue 12); vthr.spice (the one threshold); tank_noise.spice (the tank's noise conductance, read by calibrate); coil.spice (the bench coil) |
| flow/ | munco_cal through the OpenROAD flow: config.mk, constraint.sdc, conb_padding.tcl (the tie cell's padding), run_flow.sh (the flow, its figures and the gate-level bench) |
| tests/ | the FSM's Icarus bench (tests/logic, on the RTL and on the flow's netlist) and the four planted faults (tests/faults: q_stuck_low and model_gm_high in munco.toml's circuits and model, final_code_carry in the RTL, pair_pattern_slip in the layout, core.toml), each a patch that signoff applies to a copy |
| signoff/ | munco.toml (cells, benches, own rows, faults), core.toml, envdet.toml and cmp.toml (each drawn cell's DRC, LVS, extraction, area, one bench row), munco.limits.toml (the locked limits, an equal copy), pending (every open item) |
| scripts/ | plot_calibrate.py (the calibrate waveform), plot_layout.py (the layout picture), plot_model.py (the model's plots), plot_fsk.py (docs/fsk_vtune.png, `make fsk-plot`) |
| docs/ | datasheet.md, review.md (design-review findings and their tests), design-notes.md (each design failure, cause and fix), the two plots |
