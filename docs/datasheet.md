# munco datasheet (first cut)

Self-calibrating 433.92 MHz FSK transmitter core, SKY130 (sky130A), 1.62–1.98 V,
−40 to 125 C. First cut at transistor level: every figure below comes from the **schematic**
(hand-written SPICE of each block, simulated in ngspice 45 with the kit's models through
`signoff`). None comes from an extracted layout (the core is not drawn yet) or from the
Verilog-A model (not built yet); those columns stay empty until they exist, and the items
stand on signoff/pending.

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
| t2 t1 t0 | digital in | static coarse trim, 1.85–2.4% of the carrier a step, carrier falls as the code rises |
| thp, thn | analog in | amplitude threshold as a differential level: thn = v(rep), thp = v(rep) + Vthr |
| rep | analog out | the detector's replica level, for that threshold |
| done, fail | digital out | calibration finished; fail: nothing cleared, code 31 |

## Blocks

| block | what | main sizes |
|---|---|---|
| munco_vco | complementary cross-coupled pairs, MIM-coupled inversion-mode varactors | nfet_01v8_lvt 36/0.15 µm, pfet_01v8 120/0.15 µm; varactors nfet_01v8 240/0.5 µm a side behind 4.2 pF MIM; gate bias 95 kΩ res_high_po |
| munco_vref | varactor gate bias from ibias | 4 µA into res_high_po 0.35 × 190 µm plus a threshold-tracking nfet_01v8 diode |
| munco_trim | 3-bit switched MIM bank and fixed MIM | unit 11.5 µm square a side, NMOS switch 28/0.15 µm a unit; fixed 2 × 0.8 pF crossed |
| munco_dac | 5-bit binary NMOS tail, 31 separate units | nfet_01v8 24/2 µm a unit, 6 µA LSB; en and code switches 2/0.15 µm a unit |
| munco_envdet | two followers and a replica on the tank common mode | nfet_01v8_lvt 6/0.5 µm in deep n-well, 1 pF holds, 216 kΩ common-mode tap, 4–7 µA |
| munco_cmp | PMOS-input integrator and NMOS StrongARM latch (double tail), self-timed reset | pfet_01v8_lvt 12/5 µm inputs (four), 3–10 µA while enabled |
| munco_cal | SAR FSM, SystemVerilog, run through d_cosim | 27 flops, about 95 gates (Yosys synth) |

## Performance

From `signoff run signoff/munco.toml` in the CI check of commit 0b2db68 (2026-12-22), unless a
bench is named; source: schematic, every figure.

| figure | condition | tt 1.8 V 27 C | ss_cold 1.62 V −40 C | ss_hot 1.62 V 125 C | ff_cold 1.98 V −40 C | limit |
|---|---|---|---|---|---|---|
| calibration length | clock edges, rst_n to done | 43 | 43 | 43 | 43 | ≤ 45 |
| calibrated code | | 12 | 12 | 16 | 10 | |
| amplitude in the hold | least / greatest cycle peak, differential | 231 / 236 mV | 222 / 224 mV | 272 / 280 mV | 238 / 241 mV | 150–600 mV |
| supply power after calibration | vdd source, 6 µA bias included | 155 µW | 128 µW | 178 µW | 149 µW | ≤ 320 µW at tt |
| start-up | en to 90% of final amplitude | 136 ns | 166 ns | 108 ns | 113 ns | ≤ 1 µs |
| tank common mode | mean over the hold | 1.18 V | 0.79 V | 1.14 V | 1.29 V | |
| carrier reach | best trim code's margin around 433.92 MHz, Vtune 0.3–1.5 V, worse coil end | 9.6 MHz | 8.8 MHz | 9.4 MHz | 7.8 MHz | ≥ 0 |
| carrier reach at the other supply end | ss_hot on 1.98 V / ff_cold on 1.62 V | | | 1.15 MHz | 7.6 MHz | ≥ 0 |
| trim step | carrier change a code (tune, Vtune 0.3 V) | 1.85–2.4% | | | | |
| tuning span, Vtune 0.3–1.5 V | trim 3, small-signal (vtune_sweep) | 5.2% | 4.8% | 4.7% | 5.4% | |
| varactor C–V middle | trim 3, small-signal (vtune_sweep) | 0.92 V | 0.81 V | 0.89 V | 0.82 V | 0.7–1.1 V (own row) |
| comparator offset σ | 50 mismatch samples, tt, 1.62 V | 2.77 mV | | | | ≤ 8 mV |
| comparator kickback | on 1 pF holds (cmp_cm) | 36 µV | 40 µV | 33 µV | 40 µV | ≤ 1 mV (own row) |
| detector, env − rep at A = 150 mV | envdet_curve | 26.7 mV | 30.7 mV | 22.6 mV | 29.5 mV | |
| detector current | en high | 5.2 µA | 3.9 µA | 3.9 µA | 6.9 µA | ≤ 10 µA (own row) |
| tank loss, code 0, trim 0 / 7 | Rp_eff (ith_ac, .ac) | 2.92 / 2.09 kΩ | 2.80 / 1.94 kΩ | 2.71 / 1.85 kΩ | 3.26 / 2.42 kΩ | |
| oscillation threshold, trim 0 / 7 | tail current (ith_ac, .ac) | 40 / 56 µA | 32 / 47 µA | 54 / 80 µA | 30 / 40 µA | |
| stretch: calibration at 1.5 V | least / greatest amplitude | 264 / 267 mV | 720 / 724 mV (code 31) | 271 / 279 mV | 258 / 260 mV | 150–600 mV |
| stretch: amplitude spread | greatest / least hold amplitude over corners | 1.26 | | | | ≤ 2 |

Comparator kickback and detector figures per corner come from their own benches in the same
run. The tank-loss and threshold figures come from `signoff sim signoff/munco.toml ith_ac`
on commit e8e68bd (same circuits); that bench has no row, so `signoff run` does not run it.

## Not yet in this datasheet
- **Area**: waits for the drawn core (signoff/pending: datasheet_area).
- **Phase noise**: to be given only as an estimate from .noise; not made yet
  (signoff/pending: phase_noise).
- **Figures from the extracted core and from the model**: none yet (core_layout, model).
