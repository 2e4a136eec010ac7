# munco

munco is a self-calibrating 433.92 MHz FSK transmitter core on SKY130 for tyre, shaft and
bearing sensor chips. A complementary cross-coupled LC VCO (nfet_01v8_lvt and pfet_01v8 pairs)
runs on an off-chip 47 nH coil; inversion-mode nfet_01v8 varactors on Vtune carry the data,
and three static pins trim the carrier with a switched MIM bank. At every power-up a
successive-approximation FSM finds the lowest tail-current code of a 5-bit DAC at which the
tank clears an amplitude threshold, and adds two LSBs: the oscillator then runs at the lowest
safe current the chip finds for itself. This is the first cut, at transistor level, with no
drawn layout yet.

```
           off-chip (bench): 47 nH, Q 20, Cp 0.319 pF; 100 fF to vss on each side
   tankp ──────────────┬─────────────────────────────────┬──────────── tankn
 ┌ munco_core ─────────┼──────────────────────────┐      │
 │ munco_vco: nfet_01v8_lvt + pfet_01v8 pairs,    │  munco_envdet: 2 followers -> hold C (env)
 │   nfet_01v8 varactors, MIM-coupled, on vtune   │   replica on tank CM -> equal hold C (rep)
 │ munco_vref: varactor gate bias from ibias      │              │ env, rep
 │ munco_trim: 3-bit cap_mim_m3_1 bank (t2..t0)   │  munco_cmp: PMOS-input double-tail latch,
 │ munco_dac: 5-bit binary NMOS tail (d4..d0, en) │   q = (env − rep) > (thp − thn)
 └──────────────── ibias ────────────────────────┘              │
        d4..d0  <──  munco_cal (SystemVerilog FSM in ngspice's d_cosim)  <── q, clk 5 MHz,
                     det_rst, cmp_clk, det_en, done, fail                     rst_n, en
```

## Results

Figures from `signoff run signoff/munco.toml` in the CI check of commit 0b2db68 (a clean clone, `bash .ci/run`, 2026-12-22), reproduced to the last digit by the CI check of a5711ff (same circuits, fixed seeds); every one is from the **schematic** (no drawn core and no model yet).
Limits are the specification's. Worst over corners unless a corner is named.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| calibration length (cycles) | ≤ 45 | 43 | 43 | 43 | 43 | met on the schematic |
| least amplitude in the 1 µs hold (mV) | ≥ 150 | 230.9 | 221.7 | 272.1 | 237.9 | met on the schematic |
| greatest amplitude in the hold (mV) | ≤ 600 | 235.8 | 224.5 | 279.6 | 240.7 | met on the schematic |
| final code | | 12 | 12 | 16 | 10 | |
| supply power after calibration (µW), tt only | ≤ 320 | 155.3 | | | | met on the schematic |
| start-up from en to 90% (ns) | ≤ 1000 | 136.0 | 166.3 | 108.5 | 112.8 | met on the schematic |
| 433.92 MHz reach, worse coil end (MHz) | ≥ 0 | 9.55 | 8.79 | 9.44 | 7.80 | met on the schematic |
| comparator offset σ, 50 samples, 1.62 V (mV) | ≤ 8 | 2.77 | | | | met on the schematic |
| model Monte Carlo yield (%) | ≥ 99 | | | | | not built (signoff/pending) |
| model Ith error (%) | ≤ 15 | | | | | not built (signoff/pending) |
| stretch: calibration at 1.5 V, least / greatest amplitude (mV) | 150–600 | 264 / 267 | 720 / 724 | 271 / 279 | 258 / 260 | missed at ss_cold (code 31) |
| stretch: amplitude spread across corners | ≤ 2 | 279.6 / 221.7 = 1.26 (signoff's amplitude_spread) | | | | met on the schematic |

The project's own rows (review findings) and their figures are in docs/review.md; the datasheet
is docs/datasheet.md. Every open item, with its reason and best figure, is in signoff/pending.

![calibration at tt](docs/calibrate_typ.png)

docs/calibrate_typ.png: scripts/plot_calibrate.py on the calibrate run at tt of that CI check: the
tank's differential voltage through the five trials (codes 16, 8, 12, 10, 9), the final code,
the hold, en low and the restart.

## Set-up

    make typ      # the whole transmitter calibrating in ngspice at typical (VDD=, TEMP= override)
    make test     # what CI runs: the cosim library, then the whole sign-off

`make typ VDD=1.62 TEMP=-40` overrides the supply and temperature; a value that is not a
number, or a missing PDK_ROOT, stops before any simulation. `make typ` also draws
docs/calibrate_typ.png from that run. `make corners` runs calibrate and tune at every corner and
the 50-sample offset bench; `make logic-test` runs the FSM's Icarus bench.

The project needs these tools of its machine: the sign-off command `signoff` (the project's
sign-off, which runs every bench and judges every row), ngspice 45 with XSPICE's d_cosim,
Verilator (through ngspice's vlnggen) and Icarus Verilog, the sky130A kit under $PDK_ROOT,
and Python 3 with numpy, scipy and matplotlib (.ci/run installs them in a venv). `signoff run`
ends in one line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every miss is
listed, with its reason, in signoff/pending, which CI prints.

## Files

| folder | what |
|---|---|
| analog/ | one SPICE subcircuit a file: munco_vco, munco_vref, munco_trim, munco_dac, munco_core, munco_envdet, munco_cmp, munco_tx (top, with the FSM in d_cosim) |
| rtl/ | munco_cal.sv (the calibration FSM) and its d_cosim wrapper |
| benches/ | plain ngspice decks: calibrate, tune, offset (locked rows); vtune_sweep, ith_ac, dac_headroom, envdet_curve, cmp_cm, detcmp, fsm_cosim (design review); coil.spice (the bench coil) |
| tests/ | the FSM's Icarus bench (tests/logic) and planted faults (tests/faults) |
| signoff/ | munco.toml (cells, benches, own rows, faults), munco.limits.toml (the locked limits, an equal copy), pending (every open item) |
| scripts/ | plot_calibrate.py (the calibrate waveform for the docs) |
| docs/ | datasheet.md, review.md (design-review findings and their tests), design-notes.md (each design failure, cause and fix) |
