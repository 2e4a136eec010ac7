* munco_vref: bias voltages made from ibias: the varactor gate bias vvar (review R1, R26-R28) and
* the VCO's PMOS n-well bias vnw (released while en is low, review R29).
*
* vvar. The varactors' C-V step falls where vgate - vtune = Vth(nfet_01v8_lvt, Vsb = vtune). vvar is
* made one such threshold above a ground-referenced level, so the step's middle stays near that
* level over process and temperature and does not follow vdd (review R26):
*   vvar = v(ibias) + Vgs(XMD)
* v(ibias) is the tail DAC's reference node (its 24/2 um unit at 6 uA, 0.55-0.66 V over the
* corners), used here as a voltage: the OTA's gate draws no current from it. XMD is a diode of the
* varactors' own device type, carrying the sense sink's current; the loop below forces its
* source, node a, onto v(ibias). The step's middle then sits at 0.87-0.92 V at every corner and
* at 1.62 and 1.98 V alike (vtune_sweep on the extracted core, this commit's layout), against
* 0.82-1.13 V with the first cut's PMOS-mirror reference, which clipped against vdd.
* Drive (review R27): a low-dropout loop. The OTA XM1-XM4 compares a with v(ibias) and drives the
* gate x of the PMOS pass device XMP, which sources vvar from vdd; XMD and the sink XMS are its
* load and feedback path. Closed, vvar's impedance is well below the varactor gates' 95 kOhm bias
* resistors up to the loop's bandwidth, so after a common-mode step of the tank the gates relax
* with their own R*C (about 0.6 us), not through the first cut's 185 kOhm reference (3 us).
* XMP can sit in triode: vvar (1.32-1.48 V over the corners) keeps 0.14 V of headroom at
* ss_cold on 1.62 V. Compensation: the OTA's output pole at x (XCC, 0.3 pF) is dominant; vvar's
* own pole (XMD's 1/gm against the gates' network) lies above the loop's crossover. No capacitor
* on vvar: the gates' 95 kOhm and 6 pF already filter the tank's ripple, and a 0.8 pF MIM there
* changed nothing in the settling after a code step (schematic, tt and ss_hot; design note 43).
* Noise (review R28): vvar carries the sink's current noise through XMD's 1/gm, XMD's own and the
* OTA's input noise, flicker-dominated at 100 kHz, about 0.25-0.3 uV/rtHz at the gates (.noise,
* schematic, tt and ss_hot); devices four times larger in area lowered it by under 30% (design
* note 43); tank_noise gives the gates' term against the tank's.
* Current: OTA tail 0.4 uA and sense sink 0.3 uA, both mirrors of ibias, and vnw's 2.1 uA: 2.3-2.6 uA
* in all (an .op at each corner, 1.62 and 1.98 V), against the first cut's 10 uA.
.subckt munco_vref ibias en vvar vnw vdd vss
* ---- vvar: sense path. XMD: nfet_01v8_lvt like the varactors, W/L = 0.42/6 um: at 0.3 uA its Vgs
* exceeds the varactors' step voltage by the margin that puts the step's middle near 0.9 V
* (0.42/4 gave 0.82-0.85 V on the schematic)
XMD vvar vvar a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sense sink: nfet_01v8 W = 2.4 um, L = 4 um, 1/20 of the DAC's 24/2 um reference unit: 0.3 uA
XMS a ibias vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.7 as=0.7 pd=5.6 ps=5.6
* ---- OTA: nfet_01v8_lvt input pair, 8/1 um each as 4 fingers of 2 um interleaved ABBA ABBA
* (common mode at v(ibias), tail node about 0.2 V); pfet_01v8_lvt mirror load, 4/2 um each as 2
* fingers: its diode at vdd - 0.5...0.75 V keeps the inputs saturated at 1.62 V, where
* pfet_01v8's 1.1-1.3 V would not
XM1 d1 a t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.45 pd=10.32 ps=12.9
XM2 x ibias t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.45 pd=10.32 ps=12.9
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.87 as=0.58 pd=6.9 ps=4.58
XM4 x d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.9
* tail: nfet_01v8 W = 1.5 um, L = 2 um: 1/16 of the reference unit, 0.4 uA
XMT t ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pass device: pfet_01v8_lvt W = 4 um (2 fingers), L = 0.5 um: 0.3 uA at rest, several uA when the
* gates pull vvar down; small, so that x's pole is set by XCC
XMP vvar x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* dominant pole at x: the gate of an nfet_01v8 of 12/3 um (4 fingers) over vss, inverted at x's
* 1.0-1.35 V: about 0.3 pF in 36 um^2
XCC vss x vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
* ---- n-well bias of the VCO's PMOS pair: vnw = vdd - I*R, 2 uA from a mirror of ibias into
* 163 um x 0.35 um of res_high_po_0p35 (about 150 kOhm): 0.31-0.40 V of forward body bias over
* the corners and 1.5-1.98 V. A forward-biased source-well junction takes its current from the
* same 2 uA, so at 125 C the bias falls back by itself (0.34 V at ss_hot, 0.4 uA through the
* junction) rather than run away. Its parasitic vertical PNP (source, n-well, substrate; not in
* the MOSFET model) carries about 1 uA to the substrate at 125 C by hand (beta 16, Is of the
* pair's 38 um^2 of source), and conducts only while the bias is on: en low opens XSW, vnw rises
* to vdd and the junction is released (review R29).
* Mirror: nfet_01v8 W = 7.5 um (3 fingers), L = 2 um: 7.5/24 of the reference unit's 6 uA, plus 7%
* for its Vds (its drain sits about 0.35 V under vdd, the reference's at 0.1 V): 2.1-2.2 uA.
XMNW vnw ibias s vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
* en switch in the mirror's source: W = 1 um, L = 0.15 um, a few mV at 2 uA
XSW s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNW vdd vnw vss sky130_fd_pr__res_high_po_0p35 l=163
.ends munco_vref
