# munco datasheet

Self-calibrating 433.92 MHz FSK transmitter core, SKY130 (sky130A), 1.62–1.98 V,
−40 to 125 C. The core (VCO, varactors, bias references, trim bank, tail DAC) is drawn:
148.3 × 149.8 µm, 22212 µm² (`signoff run signoff/core.toml`). Each figure below names its
source: **extracted** (the drawn core's C-only extraction, with the detector, comparator and FSM
as schematic and RTL), **schematic** (a block bench of a schematic), or **model** (the Verilog-A
envelope model, model/munco_vco.va, fitted at that corner by its bench). Unless a row says
otherwise, figures come from the CI check of commit 142487b (`bash .ci/run` in a fresh clone
with an empty HOME, 2026-12-24: SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for
signoff/munco.toml with gate_margin_100k, kvco_09 and vref_loop_pm open). Issue 17 made the
varactors nfet_01v8 with their gates on vtune and their channels on a bias without a loop,
gave every bench a 10 kΩ data source on Vtune and put kit standard-cell drivers between the FSM
and the analog blocks; calibrate and fsk carry the tank noise of design note 54 (a 0.9968 ns
step). Sections marked with an earlier issue give that circuit's figures from the runs they
name.
Issue 12 drew the detector (59.7 × 46 µm) and the comparator (38.7 × 33.1 µm); the sections
still naming commit 142487b simulated them as schematic. In the CI check of commit b82becf, with
both and the driver cells extracted, the calibration keeps its codes and 43 cycles (README,
Results), the comparator's offset σ is 3.03 mV at 1.62 V (mean −0.52 mV), and the detector
loads each tank side with 18.5–19.5 fF.
The bench threshold is 29 mV (benches/vthr.spice, chosen for the yield's corners).

## Pins (munco_tx)

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.62–1.98 V |
| tankp, tankn | analog | tank nodes: the off-chip 47 nH coil across them |
| vtune | analog in | FSK data: the varactors' gates; carrier falls as vtune rises; 0.3–1.5 V from a source of at most 10 kΩ (the benches' data source) |
| ibias | analog in | 6 µA from vdd into the chip (the DAC's LSB); release rst_n only after it has settled |
| clk | digital in | 5 MHz calibration clock |
| rst_n | digital in | low resets the FSM; calibration starts 2 edges after its rise. The code found is kept until rst_n falls. It suits the temperature and supply at which it was found: pulse rst_n low before a transmission whenever either may have moved since the last search, since a code found cold or on a high supply leaves the tank under 150 mV hot or on a low supply |
| en | digital in | transmitter enable: gates the tail DAC; the FSM calibrates only while en is high. After done, en only gates the tail at the kept code and does not start a new search |
| t2 t1 t0 | digital in | static coarse trim, about 2% of the carrier a step (1.66–2.46% at the lower reading over codes, tune at each corner, CI check of commit 142487b), carrier falls as the code rises |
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
| munco_envdet | two followers and a replica on the tank common mode (drawn, issue 12: 59.7 × 46 µm) | nfet_01v8_lvt 6/0.5 µm in deep n-well, 1 pF holds, 216 kΩ common-mode tap, 4–7 µA |
| munco_cmp | PMOS-input integrator and NMOS StrongARM latch (double tail), self-timed reset; q cleared while en is low (drawn, issue 12: 38.7 × 33.1 µm) | pfet_01v8_lvt 12/5 µm inputs (four), 3–10 µA while enabled |
| munco_cal | SAR FSM, SystemVerilog, run through d_cosim | 27 flops, about 95 gates (Yosys synth) |

## Performance

| figure | condition | tt 1.8 V 27 C | ss_cold 1.62 V −40 C | ss_hot 1.62 V 125 C | ff_cold 1.98 V −40 C | limit |
|---|---|---|---|---|---|---|
| calibration length | clock edges, rst_n to done (extracted) | 43 | 43 | 43 | 43 | ≤ 45 |
| calibrated code | (extracted) | 13 | 13 | 16 | 11 | |
| amplitude in the hold | least / greatest cycle peak, differential (extracted) | 238 / 242 mV | 219 / 221 mV | 243 / 250 mV | 244 / 248 mV | 150–600 mV |
| supply power after calibration | vdd source, 6 µA bias included (extracted) | 172.1 µW | 146.1 µW | 189.9 µW | 165.4 µW | ≤ 320 µW at tt |
| start-up | en to 90% of final amplitude, after 0.5 µs with en low; longer after a long power-down, within the 1 µs limit (extracted) | 37 ns | 62 ns | 37 ns | 33 ns | ≤ 1 µs |
| comparator offset σ | 50 mismatch samples, 1.62 V, at rep's level (schematic) | 2.83 mV | 3.03 mV | 2.88 mV | | ≤ 8 mV |
| carrier reach | best trim code's margin around 433.92 MHz, Vtune 0.3–1.5 V, worse coil end, at tail code 20 (extracted) | 2.4 MHz | 3.7 MHz | 1.8 MHz | 5.8 MHz | ≥ 0 (goal 3 MHz) |
| other supply end | ss_cold and ss_hot on 1.98 V, ff_cold on 1.62 V: code, amplitude (extracted) | | 12, 212–215 mV | 16, 260–267 mV | 11, 227–230 mV | 150–600 mV |
| carrier reach at the other supply end | at tail code 20 (extracted) | | | 2.2 MHz | 5.6 MHz | ≥ 0 |
| stretch: calibration at 1.5 V | code, least / greatest amplitude (extracted) | 13, 222 / 226 mV | 13, 199 / 203 mV | 16, 235 / 243 mV | 11, 220 / 223 mV | 150–600 mV |
| stretch: amplitude spread | greatest / least hold amplitude over corners | 1.15 | | | | ≤ 2 |
| model's threshold current error | model against transistors, code 8, bisection on ibias (extracted, model) | 0.4% | 0.5% | 0.4% | 0.5% | ≤ 15% |
| model Monte Carlo yield | 500 samples, 1.62 V (model, with measured mismatch) | | 100% | 100% | | ≥ 99% |

## Idle and sleep (review R29)

en and rst_n low, the clock stopped; idle with the 6 µA bias on, sleep with it off. Transistors:
bench standby (the vdd current from a transient, all three analog cells extracted); the FSM's
cells: logic_flow's report_power on the routed design at the kit's Liberty (none above 100 C:
the 125 C figure is carried from ff 1.95 V 100 C by an Arrhenius fit through tt's 25 and
100 C, an estimate); the PMOS pair's PNP: released with en low (0.04 mV of forward bias).
CI check of commit b82becf.

| part | ss_hot 1.62 V 125 C | ff 1.98 V 125 C | goal |
|---|---|---|---|
| transistors, idle / sleep | 8.00 / 0.028 µA | 8.83 / 0.75 µA | |
| the FSM's cells | 0.57 µA (ss 1.60 V, 100 C Liberty) | 3.7 µA (estimate; 0.89 µA at 100 C) | |
| the n-well's PNP | about 0.04 nA | about 0.04 nA | |
| sum, idle / sleep | about 8.6 µA (at 100 C for the cells) / 0.6 µA | about 12.5 / 4.4 µA | 10 / 5 µA |

Idle misses its 10 µA goal at ff, 125 C, by the cells' estimated leakage; 6 µA of it is the
bias input itself.

## KVCO against Vtune

The small-signal resonance of the core at code 0, trim 3 (bench vtune_sweep, extracted; the
oscillating carrier sits a few MHz below it at the calibrated code), and its slope at 0.9 V from
±0.1 V. The carrier falls as Vtune rises: the varactors' gates are on vtune (issue 17).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| resonance at Vtune 0.3 / 0.6 / 0.9 / 1.2 / 1.5 V (MHz) | 441.9 / 441.0 / 434.3 / 428.2 / 426.9 | 423.7 / 423.3 / 417.4 / 410.7 / 409.9 | 421.3 / 419.9 / 414.7 / 409.8 / 408.3 | 463.5 / 462.9 / 454.6 / 447.5 / 446.6 |
| \|KVCO\| at 0.9 V, small-signal | 30.2 MHz/V | 34.1 MHz/V | 21.1 MHz/V | 41.4 MHz/V |
| span 0.3–1.5 V | 3.44% | 3.31% | 3.12% | 3.72% |
| C-V step's middle (own vdd / 1.62 V / 1.98 V) | 0.899 / 0.887 / 0.911 V | 0.922 / 0.922 / 0.948 V | 0.901 / 0.901 / 0.924 V | 0.892 / 0.869 / 0.892 V |

One inversion-mode step carries the whole span: most of the tuning happens within about ±0.3 V
of the step's middle, so FSK deviation wants Vtune there, and |KVCO| at 0.9 V stands over the
15 MHz/V that the FM budget asks (design note 61). Noise on Vtune moves the carrier: for
1 nV/√Hz on Vtune the FM term at 100 kHz is −133.8 / −132.8 / −136.6 / −131.5 dBc/Hz (tt /
ss_cold / ss_hot / ff_cold, tank_noise's K at code 12), so a data source with e nV/√Hz adds
20·log10(e) dB to that; the 10 kΩ source of the benches (11.3–14.7 nV/√Hz) adds −110.4 to
−113.2 dBc/Hz.

![carrier against Vtune](carrier_vtune.png)

docs/carrier_vtune.png: scripts/plot_model.py on the bench `model` at tt in the CI check of
commit 142487b: each trim code's small-signal resonance of the core (.ac, code 0, points) and
the model's carrier 1/(2π√(L·Cd(Vtune, trim))) fitted to them (lines).

## The carrier in the transmit state

After calibration at Vtune 0.9 V, trim 3, the bench fsk holds 10 µs, walks Vtune 0.3 → 1.5 V
(0.5 µs a level after 100 ns edges) and cycles en (1 µs low, 4 µs high), with tank noise and
Vtune through 10 kΩ; carriers are corrected for the trapezoidal rule's warping (design note 49).
The bench steps adds a Vtune step and a supply step at code 12, push the supply pushing at code
12. Extracted core, CI check of commit 142487b.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| calibrated code | 13 | 13 | 16 | 11 |
| carrier at Vtune 0.3 / 0.9 / 1.5 V (MHz) | 440.8 / 432.9 / 426.6 | 422.2 / 415.5 / 409.1 | 421.2 / 414.5 / 408.9 | 462.2 / 452.7 / 446.0 |
| large-signal \|KVCO\| at 0.9 V, ±50 mV (MHz/V) | 28.6 | 31.4 | 20.0 | 39.0 |
| greatest over least \|KVCO\| over the walk's five intervals | 9.0 | 22.8 | 4.5 | 16.9 |
| amplitude over Vtune 0.3–1.5 V (mV) | 232.2–247.8 | 212.1–228.7 | 236.6–251.5 | 238.4–254.0 |
| hold drift over 10 µs (%) | −0.11 | −0.07 | −0.27 | −0.07 |
| settling to 100 kHz after done / after en (µs) | 0 / 1.7 | 0 / 1.4 | 0 / 1.9 | 0 / 1.4 |
| Vtune step 0.9 → 1.2 V: carrier at 2 µs against its final change (code 12) | −0.10% | −0.08% | −0.20% | −0.03% |
| +50 mV, 20 ns supply step: peak deviation, settling to 100 kHz (code 12) | +1.41 MHz, 1.5 µs | +1.66 MHz, 1.6 µs | +1.14 MHz, 1.6 µs | +1.75 MHz, 1.3 µs |
| supply pushing at 0.9 V, 1.62 / 1.98 V (MHz/V) | 2.92 / 2.50 | 4.68 / 2.95 | 2.32 / 1.96 | 3.74 / 3.23 |

Limits (own rows): amplitude 150–600 mV, drift ±10%, settling ≤ 2 µs, the Vtune step within
±1%, pushing ±5 MHz/V, |KVCO| at 0.9 V ≤ 15 MHz/V (not met, signoff/pending kvco_09). Supply
requirement: a fast supply step moves the carrier by about 23–35 MHz per volt of step for its
first microsecond (the table's peaks over 50 mV), against 2–5 MHz/V settled; a carrier error of
100 kHz allows about 3 mV of fast ripple. The varactor channels' lowest point through en's edge
and a 1.5 → 0.3 V data edge at ss_hot on 1.98 V, code 18: −0.145 V (bench chan_low, limit
−0.3 V). Both bias references draw 2.9 µA by design (vm 2 × 0.35 µA, the follower 1.2 µA, vnw
1.0 µA).

![carrier and amplitude against Vtune](fsk_vtune.png)

docs/fsk_vtune.png: scripts/plot_fsk.py (`make fsk-plot FSK_RUN=build/signoff/munco`) on the
fsk runs of the CI check of commit 142487b.

## The envelope model (`make model`)

model/munco_vco.va (OpenVAF, continuous time): the tank's energy E = A², with A the differential
peak amplitude, dE/dt = (E·(Gm(A) − Gs) + Gs·afl²)/Cd; Gm(A) = Gm0/(1 + x^nlim)^(1/nlim),
x = A·Gm0/(eta·(4/π)·Ib), Gm0 = gmk·(Ib/1 µA)^gma; Gs = Gp(trim)·(1 + kv·sl), with a slow state
sl that follows the amplitude (time constant taus); Ib from the five bits' own currents; carrier
from Cd(trim, Vtune). model/fit.py fits every parameter at the corner from the cells through the
sign-off's netlists (bench `model`, CI check of commit 142487b):

| parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tank loss Gp at trim 3 (with the detector's tap) | 427.9 µS | 462.8 µS | 473.1 µS | 393.6 µS |
| gma (Gm0 ∝ Ib^gma) | 1.004 | 0.992 | 0.986 | 1.005 |
| eta, nlim | 1.22, 1.99 | 1.23, 2.02 | 1.21, 2.02 | 1.25, 1.98 |
| kv, taus | 0.008 /V, 13.8 µs | 0.058 /V, 15.6 µs | 0.098 /V, 17.8 µs | 0.042 /V, 21.7 µs |
| worst steady-amplitude error on the fit's bench | 2.8% | 3.8% | 2.4% | 2.6% |
| threshold current, transistors / model | 54.3 / 54.1 µA | 46.2 / 45.9 µA | 75.5 / 75.8 µA | 40.9 / 40.7 µA |
| model's threshold code (dead tank) | 9 | 8 | 12 | 7 |
| model's worst carrier error over trim and Vtune | 0.32 MHz | 0.35 MHz | 0.24 MHz | 0.42 MHz |

The transistors' threshold is found by bisection on ibias at code 8 through munco_core's ports
(a tank kicked to about 3 mV grows or decays over 300 ns); the model's by the same bisection on
the model, which agrees with its closed form Gm0(Ith) = Gp within 0.2%. eta above 1 says that
the core's current-limited amplitude is larger than (4/π)·Ib·Rp with Rp the small-signal loss.

Model against transistors in one run (bench `model_cal`, review R11): the transistor calibrate
deck and the model's calibration, nominal.

| corner | final code, transistors / model | hold amplitude, transistors / model | row |
|---|---|---|---|
| ss_cold 1.62 V | 13 / 13 | 218.5 / 218.2 mV (−0.1%) | met (code difference 0, amplitude within 10%) |
| ss_hot 1.62 V | 16 / 16 | 242.5 / 245.1 mV (+1.1%) | met |
| tt 1.8 V | 13 / 13 | 238.1 / 240.1 mV (+0.8%) | stretch rows, met |
| ff_cold 1.98 V | 11 / 11 | 244.1 / 246.3 mV (+0.9%) | stretch rows, met |

The CI check of commit 142487b, bench model_cal. With the nfet_01v8 varactors (issue 17) the
core's slow state is small (kv 0.008–0.098 /V, where it was 0.22–0.88 /V) and the model's
calibration ends on the transistors' code at every corner; with issue 11's circuit it ended
one code low at tt and ff_cold (design note 41).

![amplitude against code](model_amplitude.png)

docs/model_amplitude.png: scripts/plot_model.py on the bench `model` in the CI check of commit
142487b: the core's amplitude (circles) and the model's (crosses) at the end of each code's last
400 ns hold in the fit's bench, after its calibration-like history, trim 3, Vtune 0.9 V.

## Yield (`make yield`)

Bench `yield`, ss_cold and ss_hot on 1.62 V (CI check of commit 142487b): the model refitted
at the corner; the spread of the comparator's offset (at rep's level), the detector's env − rep
(at A = 150 mV) and the DAC's bits measured in the same command with the project's own seeds
(50 instances each; the DAC on munco_dac's schematic), each σ taken at its 95% upper bound;
then 500 seeded samples of the whole calibration on the model with the same FSM through
d_cosim, one small ngspice process a sample (design note 38). A sample passes when fail stays
low, the final code is at least its own threshold code + 2 and the hold is at least 150 mV.

| figure | ss_cold | ss_hot |
|---|---|---|
| pass | 500 of 500 (100%) | 500 of 500 (100%) |
| final codes | 11–14 | 15–18 |
| worst hold amplitude | 165.4 mV | 210.4 mV |
| least code margin over the threshold code | 3 | 3 |
| σ used: comparator, detector | 3.52 mV, 3.89 mV | 3.66 mV, 3.42 mV |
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
| small-signal carrier f0 at code 12 | 432.6 MHz | 414.9 MHz | 414.6 MHz | 452.0 MHz |
| tank capacitance C | 2.88 pF | 3.13 pF | 3.14 pF | 2.64 pF |
| tank loss Rp, tail off | 2363 Ω | 2181 Ω | 2130 Ω | 2577 Ω |
| noise current S_i^½, code 12 | 4.77 pA/√Hz | 4.34 pA/√Hz | 5.21 pA/√Hz | 4.59 pA/√Hz |
| S_i at code 12 over 4kT/Rp | 5.1 dB | 5.0 dB | 4.2 dB | 6.2 dB |
| L(100 kHz) | −105.9 dBc/Hz | −107.5 dBc/Hz | −105.9 dBc/Hz | −105.5 dBc/Hz |
| L(600 kHz) | −121.5 dBc/Hz | −123.0 dBc/Hz | −121.4 dBc/Hz | −121.0 dBc/Hz |
| L(1 MHz) | −125.9 dBc/Hz | −127.5 dBc/Hz | −125.9 dBc/Hz | −125.5 dBc/Hz |

From bench tank_noise at each corner on the extracted core, CI check of commit 142487b (rows
phase_noise_100k, _600k, _1m). With the tail off the noise is
0.99 of 4kT/Rp at every corner, as a passive tank's must be (issue 11's check; the bench
prints excess_off); at code 12 the pairs' channel noise adds 4.2–6.2 dB. The kit's poly resistors make their thermal noise in these models (the same
bench: one res_high_po_0p35 of 100 µm gives 1.00 of 4kT/R).

The low-power FM transmitter for neural recording (Neihart and Harrison, "A Low-Power FM
Transmitter for Use in Neural Recording Applications", Section IV) measured −104.4 dBc/Hz at
600 kHz from its 420 MHz carrier, with a cross-coupled NMOS and PMOS LC VCO on a 47 nH, Q 20
coil like ours (the paper does not give the bias current of that measurement). Our −121.0 to
−123.0 dBc/Hz at 600 kHz is 17–19 dB below it, and is a floor rather than a prediction: the
balanced operating point leaves out the switching pairs' cyclostationary noise and the
up-conversion of their 1/f noise, and nothing outside the core (supply, ibias, vtune's source,
the detector on the tank) is in it. A measurement of munco is expected to lie above this
estimate; none has been made.

### The varactors' bias term and the data source's (issue 17, review R28, R38, R42)

The same bench adds the FM noise of the varactors' bias: .noise of their control voltage
v(vtune) − (v(cp) + v(cn))/2 at the code-12 operating point with the 10 kΩ data source made
noiseless, times the large-signal |KVCO| at 0.9 V measured in the same bench,
L = (K·vn)²/(2Δf²); and the 10 kΩ source's own term, from the same .noise with it noisy. CI
check of commit 142487b (bench tank_noise, the extracted core):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| bias noise vn at 100 kHz | 99.9 nV/√Hz | 90.8 nV/√Hz | 99.8 nV/√Hz | 96.9 nV/√Hz |
| data source's share at 100 kHz | 12.8 nV/√Hz | 11.3 nV/√Hz | 14.7 nV/√Hz | 11.3 nV/√Hz |
| \|K\|, large-signal, at 0.9 V | 29.0 MHz/V | 32.2 MHz/V | 21.0 MHz/V | 37.7 MHz/V |
| FM sensitivity, 100 kHz, for 1 nV/√Hz on Vtune | −133.8 dBc/Hz | −132.8 dBc/Hz | −136.6 dBc/Hz | −131.5 dBc/Hz |
| tank's term, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −105.9 / −121.5 / −125.9 | −107.5 / −123.0 / −127.5 | −105.9 / −121.4 / −125.9 | −105.5 / −121.0 / −125.5 |
| bias's term, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −93.8 / −113.4 / −119.3 | −93.7 / −112.5 / −118.5 | −96.6 / −119.3 / −124.8 | −91.8 / −113.8 / −119.4 |
| data source's term, 100 kHz (dBc/Hz) | −111.6 | −111.8 | −113.2 | −110.4 |
| sum, 100 kHz / 600 kHz / 1 MHz (dBc/Hz) | −93.5 / −112.6 / −118.2 | −93.4 / −112.0 / −117.8 | −96.0 / −116.9 / −121.9 | −91.5 / −112.8 / −118.1 |

The bias's term dominates by 9–14 dB at 100 kHz, against the own row's margin of 6 dB below
the tank's (not met, signoff/pending gate_margin_100k, design note 61; with the gate-biased
varactors of issue 11 it stood 25–27 dB above): the estimate of the whole VCO at 600 kHz is
−112.0 to −116.9 dBc/Hz, below the neural-recording transmitter's measured −104.4 dBc/Hz and
above the tank's floor. The sums take the data source's term as white beyond 100 kHz.

## Not in this datasheet
- Measurements: none has been made; every figure is a simulation.
- The model's calibration is checked against the transistors at ss_cold and ss_hot (rows) and
  recorded at tt and ff_cold (stretch rows); it ends on the transistors' code at all four.
