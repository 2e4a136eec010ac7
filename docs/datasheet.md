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

## Not yet in this datasheet
- **Phase noise**: to be given only as an estimate from .noise; not made yet
  (signoff/pending: phase_noise).
- **Figures from the model**: none yet (signoff/pending: model).
