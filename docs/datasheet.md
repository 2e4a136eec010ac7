# munco datasheet

Self-calibrating 433.92 MHz FSK transmitter core, SKY130 (sky130A), 1.62–1.98 V,
−40 to 125 C. The core (VCO, varactors, bias references, trim bank, tail DAC) is drawn:
148.3 × 149.8 µm, 22212 µm² (`signoff run signoff/core.toml`, commit 1240220). Each figure below
names its source: **extracted** (the drawn core's C-only extraction with the detector,
comparator and FSM as schematic and RTL) or **schematic**; none comes from the Verilog-A model,
which is not built yet (signoff/pending).

## Pins (munco_tx)

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.62–1.98 V |
| tankp, tankn | analog | tank nodes: the off-chip 47 nH coil across them |
| vtune | analog in | FSK data: carrier rises with vtune; 0.3–1.5 V |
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
| munco_vco | complementary cross-coupled pairs, MIM-coupled inversion-mode varactors | nfet_01v8_lvt 36/0.15 µm, pfet_01v8 120/0.15 µm on a forward-biased n-well; varactors nfet_01v8 320/0.5 µm a side behind 4 × 26.5 µm MIM units (5.6 pF); gate bias 100 µm of res_high_po_0p35 |
| munco_vref | varactor gate bias vvar and n-well bias vnw from ibias | 4 µA into 190 µm of res_high_po_0p35 plus a threshold-tracking nfet_01v8 diode; 2 µA into 163 µm (vnw = vdd − 0.31…0.40 V) |
| munco_trim | 3-bit switched MIM bank and fixed MIM | unit 11.5 µm square a side, NMOS switch 28/0.15 µm a unit; fixed 2 × 17.6 µm crossed |
| munco_dac | 5-bit binary NMOS tail, 31 separate units, reference at the tail's level | nfet_01v8 24/2 µm a unit, 6 µA LSB; XMC nfet_01v8_lvt 32/1 µm; switches 4/0.15 µm a unit |
| munco_envdet | two followers and a replica on the tank common mode (schematic) | nfet_01v8_lvt 6/0.5 µm in deep n-well, 1 pF holds, 216 kΩ common-mode tap, 4–7 µA |
| munco_cmp | PMOS-input integrator and NMOS StrongARM latch (double tail), self-timed reset (schematic) | pfet_01v8_lvt 12/5 µm inputs (four), 3–10 µA while enabled |
| munco_cal | SAR FSM, SystemVerilog, run through d_cosim | 27 flops, about 95 gates (Yosys synth) |

## Performance

From `signoff run signoff/munco.toml` in the CI check of commit 1240220 (2026-12-23), extracted
core; the same figures came from `signoff sim` of calibrate and tune at every row's corner.

| figure | condition | tt 1.8 V 27 C | ss_cold 1.62 V −40 C | ss_hot 1.62 V 125 C | ff_cold 1.98 V −40 C | limit |
|---|---|---|---|---|---|---|
| calibration length | clock edges, rst_n to done | 43 | 43 | 43 | 43 | ≤ 45 |
| calibrated code | | 12 | 11 | 14 | 10 | |
| amplitude in the hold | least / greatest cycle peak, differential | 278 / 284 mV | 247 / 249 mV | 271 / 282 mV | 280 / 283 mV | 150–600 mV |
| supply power after calibration | vdd source, 6 µA bias included | 175 µW | 139 µW | 180 µW | 169 µW | ≤ 320 µW at tt |
| start-up | en to 90% of final amplitude | 111 ns | 122 ns | 114 ns | 94 ns | ≤ 1 µs |
| detector level rep | at the last decision | 0.83 V | 0.39 V | 0.86 V | 0.88 V | |
| comparator offset σ | 50 mismatch samples, 1.62 V, at rep's level (schematic) | 2.79 mV | 2.97 mV | 2.85 mV | | ≤ 8 mV |
| carrier reach | best trim code's margin around 433.92 MHz, Vtune 0.3–1.5 V, worse coil end | 10.8 MHz | 10.7 MHz | 9.0 MHz | 9.9 MHz | ≥ 0 |
| other supply end | ss_cold and ss_hot on 1.98 V, ff_cold on 1.62 V: code, amplitude | | 11, 240–242 mV | 14, 268–280 mV | 10, 273–276 mV | 150–600 mV |
| carrier reach at the other supply end | | | | 1.31 MHz | 10.1 MHz | ≥ 0 |
| stretch: calibration at 1.5 V | code, least / greatest amplitude | 11, 245 / 249 mV | 11, 244 / 246 mV | 14, 273 / 284 mV | 10, 271 / 274 mV | 150–600 mV |
| stretch: amplitude spread | greatest / least hold amplitude over corners | 1.15 | | | | ≤ 2 |

Schematic figures of the detector, comparator and DAC mismatch, and the extracted core's
small-signal figures (Vtune sweep, tank loss and threshold current, the DAC's delivered
current), with the run that made each, are in the review table (docs/review.md).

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
(circuits of commit 1240220; the bench of commit 0607b41). With the tail off the noise is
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

## Not yet in this datasheet
- **Figures from the model**: none yet (signoff/pending: model).
