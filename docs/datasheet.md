# munco datasheet

Self-calibrating 433.92 MHz FSK transmitter core, SKY130 (sky130A), 1.62–1.98 V,
−40 to 125 C. The core (VCO, varactors, bias references, trim bank, tail DAC) is drawn:
148.3 × 149.8 µm, 22212 µm² (`signoff run signoff/core.toml`). Each figure below names its
source: **extracted** (the drawn core's C-only extraction, with the detector, comparator and FSM
as schematic and RTL), **schematic** (a block bench of a schematic), or **model** (the Verilog-A
envelope model, model/munco_vco.va, fitted at that corner by its bench). Unless a row says
otherwise, figures come from the CI check of commit e1124db (`bash .ci/run` on a clean clone
with an empty HOME, 2026-12-23: SIGNOFF PASS for signoff/core.toml and signoff/munco.toml); the
check of commit ad22833 before it gave the same transistor figures. Issue 11 redesigned munco_vref
and made the varactors nfet_01v8_lvt; issue 16 gave calibrate and fsk a tank-noise source of
0.9968 ns step (design note 54). The Performance table below gives the present circuit and
benches (CI check of commit 0f8d449); the two sections marked issue 11 give that circuit's
figures from the runs they name (fsk has since carried tank noise: its figures in the README's
Results); the KVCO table is still the earlier circuit's.
The bench threshold is 29 mV (benches/vthr.spice, chosen for the yield's corners).

## Pins (munco_tx)

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.62–1.98 V |
| tankp, tankn | analog | tank nodes: the off-chip 47 nH coil across them |
| vtune | analog in | FSK data: the varactors' gates; carrier falls as vtune rises; 0.3–1.5 V from a source of at most 10 kΩ (the benches' data source) |
| ibias | analog in | 6 µA from vdd into the chip (the DAC's LSB); release rst_n only after it has settled |
| clk | digital in | 5 MHz calibration clock |
| rst_n | digital in | low resets the FSM; calibration starts 2 edges after its rise |
| en | digital in | transmitter enable: gates the tail DAC; the FSM calibrates only while en is high |
| t2 t1 t0 | digital in | static coarse trim, about 2% of the carrier a step (1.65–2.50% at Vtune 0.3 V over codes and corners, tune, extracted), carrier falls as the code rises |
| thp, thn | analog in | amplitude threshold as a differential level: thn = v(rep), thp = v(rep) + Vthr |
| rep | analog out | the detector's replica level, for that threshold |
| done, fail | digital out | calibration finished; fail: nothing cleared, code 31 |

## Blocks

| block | what | main sizes |
|---|---|---|
| munco_vco | complementary cross-coupled pairs, inversion-mode varactors with their gates on vtune and their channels MIM-coupled to the tank (issue 17) | nfet_01v8_lvt 36/0.15 µm, pfet_01v8 120/0.15 µm on a forward-biased n-well; varactors nfet_01v8 120/0.5 µm (24 × 5 µm) a side behind 3 × 26.5 µm MIM units (4.3 pF); channel bias 32 µm of res_high_po_0p35 (30 kΩ) a side; vtune bypass nfet_01v8 10/10 µm |
| munco_vref | varactor channel bias vch and n-well bias vnw from ibias, no loop (issue 17) | vch = vm − Vgs(XMR), vm = 0.35 µA × 1 MΩ + Vgs(XMD): XMR an nfet_01v8 20/4 µm replica follower on 1.2 µA, XMD 5.8/4 µm at its density; vm filtered by 2 × 800 µm² of nfet_01v8 gate (12 pF); 1.0 µA into 326 µm of res_high_po_0p35 (vnw = vdd − 0.31…0.40 V), released when en is low; 2.9 µA in all |
| munco_trim | 3-bit switched MIM bank and fixed MIM | unit 11.5 µm square a side, NMOS switch 28/0.15 µm a unit; fixed 2 × 18.4 µm crossed |
| munco_dac | 5-bit binary NMOS tail, 31 separate units, reference at the tail's level | nfet_01v8 24/2 µm a unit, 6 µA LSB; XMC nfet_01v8_lvt 32/1 µm; switches 4/0.15 µm a unit |
| munco_envdet | two followers and a replica on the tank common mode (schematic) | nfet_01v8_lvt 6/0.5 µm in deep n-well, 1 pF holds, 216 kΩ common-mode tap, 4–7 µA |
| munco_cmp | PMOS-input integrator and NMOS StrongARM latch (double tail), self-timed reset (schematic) | pfet_01v8_lvt 12/5 µm inputs (four), 3–10 µA while enabled |
| munco_cal | SAR FSM, SystemVerilog, run through d_cosim | 27 flops, about 95 gates (Yosys synth) |

## Performance

| figure | condition | tt 1.8 V 27 C | ss_cold 1.62 V −40 C | ss_hot 1.62 V 125 C | ff_cold 1.98 V −40 C | limit |
|---|---|---|---|---|---|---|
| calibration length | clock edges, rst_n to done (extracted) | 43 | 43 | 43 | 43 | ≤ 45 |
| calibrated code | (extracted) | 11 | 11 | 14 | 10 | |
| amplitude in the hold | least / greatest cycle peak, differential (extracted) | 249 / 255 mV | 234 / 236 mV | 273 / 285 mV | 280 / 284 mV | 150–600 mV |
| supply power after calibration | vdd source, 6 µA bias included (extracted) | 147.9 µW | 125.7 µW | 167.8 µW | 152.0 µW | ≤ 320 µW at tt |
| start-up | en to 90% of final amplitude (extracted) | 128 ns | 134 ns | 129 ns | 99 ns | ≤ 1 µs |
| detector level rep | at the last decision (extracted) | 0.81 V | 0.35 V | 0.85 V | 0.86 V | |
| comparator offset σ | 50 mismatch samples, 1.62 V, at rep's level (schematic) | 2.83 mV | 3.03 mV | 2.88 mV | | ≤ 8 mV |
| carrier reach | best trim code's margin around 433.92 MHz, Vtune 0.3–1.5 V, worse coil end (extracted) | 9.5 MHz | 10.8 MHz | 9.3 MHz | 9.6 MHz | ≥ 0 |
| other supply end | ss_cold and ss_hot on 1.98 V, ff_cold on 1.62 V: code, amplitude (extracted) | | 11, 254–258 mV | 14, 292–304 mV | 10, 261–265 mV | 150–600 mV |
| carrier reach at the other supply end | (extracted) | | | 9.44 MHz | 9.79 MHz | ≥ 0 |
| stretch: calibration at 1.5 V | code, least / greatest amplitude (extracted) | 12, 271 / 277 mV | 12, 254 / 259 mV | 14, 265 / 276 mV | 10, 253 / 257 mV | 150–600 mV |
| stretch: amplitude spread | greatest / least hold amplitude over corners | 1.22 | | | | ≤ 2 |
| model's threshold current error | model against transistors, code 8, bisection on ibias (extracted, model) | 0.4% | 1.2% | 1.5% | 2.3% | ≤ 15% |
| model Monte Carlo yield | 500 samples, 1.62 V (model, with measured mismatch) | | 100% | 100% | | ≥ 99% |

## KVCO against Vtune

The small-signal resonance of the core at code 0, trim 3 (bench vtune_sweep, extracted; the
oscillating carrier sits a few MHz above it), slope from ±0.1 V:

| Vtune | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.3 V | 2.4 MHz/V | 2.7 MHz/V | 3.9 MHz/V | 2.6 MHz/V |
| 0.6 V | 10.7 MHz/V | 21.6 MHz/V | 17.0 MHz/V | 16.4 MHz/V |
| 0.9 V | 66.1 MHz/V | 69.6 MHz/V | 51.6 MHz/V | 96.3 MHz/V |
| 1.2 V | 21.8 MHz/V | 2.5 MHz/V | 17.6 MHz/V | 5.4 MHz/V |
| 1.5 V | 1.2 MHz/V | 0.1 MHz/V | 1.6 MHz/V | 0.2 MHz/V |
| span 0.3–1.5 V | 427.1–457.6 MHz (7.0%) | 411.8–439.8 MHz (6.4%) | 410.9–437.8 MHz (6.3%) | 444.3–477.9 MHz (7.2%) |
| C-V step's middle | 0.95 V | 0.82 V | 0.90 V | 0.86 V |

The varactors are inversion-mode devices: most of the tuning happens within about ±0.3 V of
the step's middle, so FSK deviation wants Vtune there.

![carrier against Vtune](carrier_vtune.png)

docs/carrier_vtune.png: scripts/plot_model.py on the bench `model` at tt in the CI check of
commit 6dc88e1 (the present circuit, with issue 11's munco_vref; the table above is the earlier
circuit's): each trim code's small-signal resonance of the core (.ac, code 0, points) and the
model's carrier 1/(2π√(L·Cd(Vtune, trim))) fitted to them (lines); the model's worst carrier
error over these points is 0.37 MHz at tt, 0.46 at ss_cold, 0.28 at ss_hot, 0.50 at ff_cold.

## The carrier in the transmit state (issue 11)

After calibration at Vtune 0.9 V, trim 3, the bench fsk holds 10 µs, walks Vtune 0.3 → 1.5 V
(0.5 µs a level after 100 ns edges) and cycles en (1 µs low, 4 µs high); carriers are corrected
for the trapezoidal rule's warping (design note 49). Extracted core, `signoff run
signoff/munco.toml` at commit aba6617 (fsk's deck of that commit, which ran without tank noise, design
note 48); pushing from the bench push at commit 26d6c75 (the same circuits); the references'
current from an .op of the extracted core.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| calibrated code | 11 | 11 | 14 | 10 |
| carrier at Vtune 0.3 / 0.9 / 1.5 V (MHz) | 428.0 / 444.4 / 457.3 | 411.9 / 425.0 / 439.4 | 412.6 / 425.8 / 438.3 | 444.7 / 464.2 / 477.2 |
| large-signal KVCO at 0.9 V, ±50 mV (MHz/V) | 60.9 | 63.1 | 42.1 | 81.7 |
| amplitude over Vtune 0.3–1.5 V (mV) | 206.5–277.2 | 199.7–261.3 | 234.6–304.6 | 235.2–307.6 |
| hold drift over 10 µs (%) | −0.09 | +0.11 | −0.27 | −0.33 |
| settling to 100 kHz after done / after en (µs) | 0.1 / 2.3 | 1.4 / 2.9 | 1.1 / 2.2 | 1.5 / 2.0 |
| supply pushing at 0.9 V, 1.62 / 1.98 V (MHz/V) | 0.60 / 0.47 | 1.67 / 0.71 | 0.55 / 0.42 | 0.63 / 0.48 |
| C-V step's middle, 1.62 and 1.98 V (V) | 0.875 | 0.918 | 0.888 | 0.870 |
| both references' current (µA) | 2.56 | 2.43 | 2.50 | 2.71 |

Limits (own rows): amplitude 150–600 mV, drift ±10%, settling ≤ 2 µs, pushing ±5 MHz/V. The
settling after en is not met (signoff/pending fsk_settle_en, design note 45). The carrier
figures at 0.3–1.2 V come from 0.5 µs levels and still move by up to 0.56 MHz between their
two halves (fdrift_vt_khz), so they read the tuning curve to about 0.5 MHz. The fsk table's
carrier at Vtune 0.3, 0.9 and 1.5 V is from branch fsk's runs of the same deck (the lead's
review of its logs).

![carrier and amplitude against Vtune](fsk_vtune.png)

docs/fsk_vtune.png: scripts/plot_fsk.py (`make fsk-plot FSK_RUN=build/signoff/munco`) on the
fsk runs of `signoff run signoff/munco.toml` at commit aba6617.

## The envelope model (`make model`)

model/munco_vco.va (OpenVAF, continuous time): the tank's energy E = A², with A the differential
peak amplitude, dE/dt = (E·(Gm(A) − Gs) + Gs·afl²)/Cd; Gm(A) = Gm0/(1 + x^nlim)^(1/nlim),
x = A·Gm0/(eta·(4/π)·Ib), Gm0 = gmk·(Ib/1 µA)^gma; Gs = Gp(trim)·(1 + kv·sl), with a slow state
sl that follows the amplitude (time constant taus); Ib from the five bits' own currents; carrier
from Cd(trim, Vtune). model/fit.py fits every parameter at the corner from the cells through the
sign-off's netlists (bench `model`, CI check of commit e1124db):

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tank loss Gp at trim 3 (with the detector's tap) | 404.8 µS | 416.6 µS | 442.4 µS | 360.4 µS |
| gma (Gm0 ∝ Ib^gma) | 0.988 | 0.980 | 0.966 | 0.996 |
| eta, nlim | 1.53, 2.21 | 1.56, 1.89 | 1.49, 2.05 | 1.54, 2.01 |
| kv, taus | 0.88 /V, 30 µs (its bound) | 0.22 /V, 16.5 µs | 0.22 /V, 17.8 µs | 0.40 /V, 19.0 µs |
| worst amplitude error on the fit's bench | 2.1% | 1.1% | 1.2% | 1.1% |
| threshold current, transistors / model | 47.1 / 48.2 µA | 37.8 / 38.5 µA | 66.1 / 65.4 µA | 33.7 / 35.7 µA |
| model's threshold code (dead tank) | 8 | 7 | 10 | 6 |

The transistors' threshold is found by bisection on ibias at code 8 through munco_core's ports
(a tank kicked to about 3 mV grows or decays over 300 ns); the model's by the same bisection on
the model, which agrees with its closed form Gm0(Ith) = Gp within 0.2%. eta above 1 says that
the core's current-limited amplitude is larger than (4/π)·Ib·Rp with Rp the small-signal loss.

Model against transistors in one run (bench `model_cal`, review R11): the transistor calibrate
deck and the model's calibration, nominal.

| corner | final code, transistors / model | hold amplitude, transistors / model | row |
|---|---|---|---|
| ss_cold 1.62 V | 11 / 11 | 246.7 / 249.8 mV (+1.3%) | met (code difference 0, amplitude within 10%) |
| ss_hot 1.62 V | 14 / 14 | 271.4 / 284.2 mV (+4.7%) | met |
| tt 1.8 V | 12 / 11 | 278.1 / 250.2 mV (−10.1%) | stretch rows, recorded: one code low (design note 41) |
| ff_cold 1.98 V | 10 / 9 | 279.9 / 253.1 mV (−9.6%) | stretch rows, recorded: one code low |

At tt the fit's slow state ran to its bound (30 µs): one history does not set it there.

![amplitude against code](model_amplitude.png)

docs/model_amplitude.png: scripts/plot_model.py on the bench `model` in the CI check of commit
6dc88e1: the core's amplitude (circles) and the model's (crosses) at the end of each code's last
400 ns hold in the fit's bench, after its calibration-like history, trim 3, Vtune 0.9 V.

## Yield (`make yield`)

Bench `yield`, ss_cold and ss_hot on 1.62 V (CI check of commit e1124db): the model refitted
at the corner; the spread of the comparator's offset (at rep's level), the detector's env − rep
(at A = 150 mV) and the DAC's bits measured in the same command with the project's own seeds
(50 instances each; the DAC on munco_dac's schematic), each σ taken at its 95% upper bound;
then 500 seeded samples of the whole calibration on the model with the same FSM through
d_cosim, one small ngspice process a sample (design note 38). A sample passes when fail stays
low, the final code is at least its own threshold code + 2 and the hold is at least 150 mV.

| figure | ss_cold | ss_hot |
|---|---|---|
| pass | 500 of 500 (100%) | 500 of 500 (100%) |
| final codes | 10–12 | 13–15 |
| worst hold amplitude | 209.2 mV | 238.7 mV |
| least code margin over the threshold code | 3 | 3 |
| σ used: comparator, detector | 3.54 mV, 3.89 mV | 3.67 mV, 3.41 mV |
| σ used: DAC bits 0..4 (relative) | 1.83, 1.79, 1.54, 1.53, 1.42% | 1.26, 1.03, 0.86, 0.90, 0.86% |

What the samples leave out: mismatch of the VCO pairs and of the tank (they move the threshold
code and the final code together), and the tank's noise (the model's floor is fixed at 40 µV).
The detector's spread that the yield assumed is bounded in CI by the rows envdet_mm_sigma_ss_cold
(≤ 3.89 mV) and envdet_mm_sigma_ss_hot (≤ 3.41 mV); measured 2.86 and 2.89 mV.

## The calibration logic (`make logic`)

munco_cal through the OpenROAD flow on sky130hd at 5 MHz, slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, −40 C) Liberty in one session (bench logic_flow, CI check of commit e1124db): no DRC or
antenna error, worst setup slack 156.5 ns, worst hold slack 0.237 ns, no violation; 57 of 57
cases of the FSM's bench pass on the flow's final netlist, as on the RTL (logic_reset). 204
cells (27 registers; the flow's count includes 46 tap cells), 1591.5 µm² of cells in a
3750 µm² die, fmax 23 MHz by the flow's estimate.

## Phase noise (estimate)

An estimate from a linear .noise analysis of the extracted core, **not a measurement and not a
transient noise simulation**. benches/tank_noise.sp holds the core with the bench coil and the two
100 fF loads at trim 3, Vtune 0.9 V, en high, shorts the tank differentially through a 0 V source
and takes .noise of its current (through a noiseless CCVS) at the small-signal carrier: S_i, the
one-sided short-circuit noise current density across tankp–tankn, with the coil in parallel,
with the pairs biased (balanced, not oscillating) at code 12. Oscillating, the tank's net
conductance is zero, so near the carrier its impedance is 1/(j·2C·2π·Δf) and S_i gives the
voltage density S_i/(16π²C²Δf²); half of it is phase noise, against the carrier's A²/2:

    L(Δf) = S_i / (16 π² C² A² Δf²)

C = 1/((2π f0)² · 47 nH) is the whole differential capacitance across the coil, and A = 0.26 V is
the differential peak amplitude assumed, about the calibrated hold amplitude (least and greatest
cycle peaks 247–284 mV over the four corners, calibrate in the CI check of commit 6b55582).

| figure | tt 1.8 V 27 C | ss_cold 1.62 V −40 C | ss_hot 1.62 V 125 C | ff_cold 1.98 V −40 C |
|---|---|---|---|---|
| small-signal carrier f0 at code 12 | 437.1 MHz | 431.0 MHz | 424.0 MHz | 462.3 MHz |
| tank capacitance C | 2.82 pF | 2.90 pF | 3.00 pF | 2.52 pF |
| tank loss Rp, tail off | 2498 Ω | 2423 Ω | 2277 Ω | 2818 Ω |
| noise current, tail off | 2.57 pA/√Hz | 2.29 pA/√Hz | 3.09 pA/√Hz | 2.13 pA/√Hz |
| noise current S_i^½, code 12 | 4.64 pA/√Hz | 4.19 pA/√Hz | 5.02 pA/√Hz | 4.48 pA/√Hz |
| S_i at code 12 over 4kT/Rp | 5.1 dB | 5.2 dB | 4.2 dB | 6.4 dB |
| L(100 kHz) | −106.0 dBc/Hz | −107.1 dBc/Hz | −105.8 dBc/Hz | −105.3 dBc/Hz |
| L(600 kHz) | −121.5 dBc/Hz | −122.7 dBc/Hz | −121.4 dBc/Hz | −120.9 dBc/Hz |
| L(1 MHz) | −126.0 dBc/Hz | −127.1 dBc/Hz | −125.8 dBc/Hz | −125.3 dBc/Hz |

From `signoff sim signoff/munco.toml tank_noise --corner C` at each corner on the extracted core
(circuits of commit 1240220; the bench of commit 0607b41); the CI check of commit ad22833 gave
the same L figures to 0.01 dB, as did that of commit e1124db (rows phase_noise_100k, _600k,
_1m). With the tail off the noise is
0.99 of 4kT/Rp at every corner, as a passive tank's must be; at code 12 the pairs' channel noise
adds 4.2–6.4 dB. The kit's poly resistors make their thermal noise in these models (the same
bench: one res_high_po_0p35 of 100 µm gives 1.00 of 4kT/R).

The low-power FM transmitter for neural recording (Neihart and Harrison, "A Low-Power FM
Transmitter for Use in Neural Recording Applications", Section IV) measured −104.4 dBc/Hz at
600 kHz from its 420 MHz carrier, with a cross-coupled NMOS and PMOS LC VCO on a 47 nH, Q 20
coil like ours (the paper does not give the bias current of that measurement). Our −120.9 to
−122.7 dBc/Hz at 600 kHz is 16–18 dB below it, and is a floor rather than a prediction: the
balanced operating point leaves out the switching pairs' cyclostationary noise and the
up-conversion of their 1/f noise, and nothing outside the core (supply, ibias, vtune's source,
the detector on the tank) is in it. A measurement of munco is expected to lie above this
estimate; none has been made.

### The varactor gates' term (issue 11, review R28)

The same bench adds the FM noise of the varactor gates: .noise of the gates' common mode at the
code-12 operating point, times the large-signal KVCO at 0.9 V measured in the same bench,
L = (K·vn)²/(2Δf²), beside the tank's term. CI check of commit 104762c (bench tank_noise, the
extracted core):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gates' noise vn at 100 kHz | 244 nV/√Hz | 201 nV/√Hz | 306 nV/√Hz | 194 nV/√Hz |
| K, large-signal, at 0.9 V | 59.3 MHz/V | 66.6 MHz/V | 43.7 MHz/V | 75.0 MHz/V |
| tank's term, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −105.8 / −121.3 / −125.8 | −107.4 / −123.0 / −127.4 | −105.8 / −121.3 / −125.8 | −105.3 / −120.9 / −125.3 |
| gates' term, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −79.8 / −103.2 / −111.7 | −80.5 / −103.9 / −111.5 | −80.5 / −107.7 / −116.1 | −79.8 / −101.5 / −110.8 |
| sum, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −79.8 / −103.2 / −111.5 | −80.5 / −103.9 / −111.3 | −80.5 / −107.5 / −115.7 | −79.8 / −101.5 / −110.6 |

The gates' term dominates by 25–27 dB at 100 kHz, against the own row's margin of 6 dB below
the tank's (not met, signoff/pending gate_margin_100k, design note 44): the estimate of the
whole VCO at 600 kHz is −101.5 to −107.5 dBc/Hz, near the neural-recording transmitter's
measured −104.4 dBc/Hz, not the tank's floor above.

## Not in this datasheet
- Measurements: none has been made; every figure is a simulation.
- The model's calibration is checked against the transistors at ss_cold and ss_hot (rows);
  at tt and ff_cold it ends one code low (above).
