* munco_vref: bias voltages made from ibias: the varactor gate bias vvar (review R1, R26-R28) and
* the VCO's PMOS n-well bias vnw (released while en is low, review R29).
*
* vvar. The varactors' C-V step falls where vgate - vtune = Vth(nfet_01v8_lvt, Vsb = vtune). vvar is
* made one such threshold above a ground-referenced level, so the step's middle stays near that
* level over process and temperature and does not follow vdd (review R26):
*   vvar = v(ibias) + Vgs(XMD)
* v(ibias) is the tail DAC's reference node (its 24/2 um unit at 6 uA, 0.54-0.65 V over the
* corners), used here as a voltage and drawing no current. XMD is a diode of the varactor's own
* device and length, carrying the sense sink's current; the loop below forces its source, node a,
* onto v(ibias). The step's middle then sits at v(ibias) + Vgs(XMD) - Vth(varactor): 0.7-1.1 V at
* every corner and supply end (vtune_sweep; rows varactor_mid, _1v62, _1v98).
* Drive (review R27): a low-dropout loop. The OTA XM1-XM4 compares a with v(ibias) and drives the
* gate x of the PMOS pass device XMP, which sources vvar from vdd; XMD and the sink XMS are its
* load and feedback path. Closed, vvar's impedance is a few hundred ohms at low frequency and
* stays below the varactor gates' 95 kOhm bias resistors up to the loop's bandwidth, so after a
* common-mode step of the tank the gates relax with their own R*C (about 0.6 us), not through a
* 185 kOhm reference (3 us before). XMP can sit in triode: vvar reaches within about 50 mV of vdd,
* 0.13 V of headroom at ss_cold on 1.62 V. Compensation: the OTA's output pole at x (XCC) is
* dominant; vvar's own pole (XMD's 1/gm against the gates' network) lies above the loop's
* crossover. No capacitor on vvar: the gates' 95 kOhm and 6 pF already filter the tank's ripple,
* and a 0.8 pF MIM there (the first cut's) changed nothing in the settling (code 9 -> 12 step,
* schematic, tt and ss_hot).
* Noise (review R28): vvar carries the sink's current noise through XMD's 1/gm, XMD's own and the
* OTA's input noise, flicker-dominated at 100 kHz; the long, large devices below are sized for it
* (XMS 4.8/8, XMD 1.26/18, inputs 16/4, loads 8/8 um); tank_noise gives the gates' term.
* Current: OTA tail 0.4 uA and sense sink 0.3 uA, both mirrors of ibias; vvar draws nothing else.
.subckt munco_vref ibias en vvar vnw vdd vss
* ---- vvar: sense path. XMD: nfet_01v8_lvt like the varactors, W/L = 1.26/18 um: at 0.3 uA its Vgs
* exceeds the varactors' step voltage by the margin that puts the step's middle at 0.89-0.92 V at
* the four corners (vtune_sweep, schematic, 1.62 V; 0.42/4 gave 0.82-0.85 V, 0.42/6 0.84-0.87 V)
XMD vvar vvar a vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=18 ad=0.37 as=0.37 pd=3.1 ps=3.1
* sense sink: nfet_01v8 W = 4.8 um, L = 8 um, 1/20 of the DAC's 24/2 um reference unit: 0.3 uA;
* long and large because its current noise reaches vvar through XMD's 1/gm
XMS a ibias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=8 ad=1.39 as=1.39 pd=10.4 ps=10.4
* ---- OTA: nfet_01v8_lvt input pair 16/4 um (common mode at v(ibias), 0.54-0.65 V, tail node about
* 0.2 V), pfet_01v8_lvt mirror load 8/8 um (its diode at vdd - 0.5...0.75 V keeps the inputs
* saturated at 1.62 V; pfet_01v8's 1.1-1.3 V would not)
XM1 d1 a t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 x ibias t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: nfet_01v8 W = 1.5 um, L = 2 um: 1/16 of the reference unit, 0.4 uA
XMT t ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pass device: pfet_01v8_lvt W = 4 um, L = 0.5 um: 0.3 uA at rest, several uA when the gates pull
* vvar down; small, so that x's pole is set by XCC
XMP vvar x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole at x: MIM 12 um x 12 um (about 0.3 pF) to vdd, so that vdd's ripple reaches XMP's
* gate and source alike
XCC x vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* ---- n-well bias of the VCO's PMOS pair: vnw = vdd - I*R, 2 uA from a mirror of ibias into
* 163 um x 0.35 um of res_high_po_0p35 (about 150 kOhm): 0.31-0.40 V of forward body bias over
* the corners and 1.5-1.98 V. A forward-biased source-well junction takes its current from the
* same 2 uA, so at 125 C the bias falls back by itself (0.34 V at ss_hot, 0.4 uA through the
* junction) rather than run away. Its parasitic vertical PNP (source, n-well, substrate; not in
* the MOSFET model) carries about 1 uA to the substrate at 125 C by hand (beta 16, Is of the
* pair's 38 um^2 of source), and conducts only while the bias is on: en low opens XSW, vnw rises
* to vdd and the junction is released (review R29).
* Mirror: nfet_01v8 W = 7.5 um, L = 2 um: 7.5/24 of the reference unit's 6 uA, plus 7% for
* its Vds (its drain sits about 0.35 V under vdd, the reference's at 0.1 V): 2.1-2.2 uA.
XMNW vnw ibias s vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
* en switch in the mirror's source: W = 1 um, L = 0.15 um, a few mV at 2 uA
XSW s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNW vdd vnw vss sky130_fd_pr__res_high_po_0p35 l=163
.ends munco_vref
