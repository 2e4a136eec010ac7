* munco_vref: bias voltages made from ibias: the varactors' channel bias vch (review R39, R45) and
* the VCO's PMOS n-well bias vnw (released while en is low, review R29). No feedback loop.
*
* vch. The varactors' C-V step falls where vtune - vch passes the threshold of nfet_01v8 (with
* Vsb = vch), so its middle sits at vtune = vch + Vcv, Vcv = 0.50-0.58 V over the corners (a
* small-signal C-V of one finger at vch = 0.3 V: lowest at ss_hot, highest at ss_cold).
*   vch = vm - Vgs(XMR),  vm = Im*RM + Vgs(XMD)
* XMR is a replica of the varactors' device (nfet_01v8), a source follower; XMD, a diode of the
* same device at the same current density, lifts vm by one Vgs, so that XMR's threshold drops
* out and vch = Im*RM = 0.27-0.37 V over the corners, at least 0.2 V everywhere (review
* R45: the channel's junctions stay off under the tank's swing at 125 C). RM is res_high_po: its
* resistance rises with temperature where Vcv falls, so the step's middle holds at 0.86-0.88 V at
* every corner (the schematic core, trim 3; design note 59), against 0.69-0.90 V from a vm of
* Im*RM alone (the first cut, design note 59, whose vm followed the resistor down to 0.72 V at
* ss_cold).
* Stiffness and noise (review R34-R36): vch is held by XMR's 1/gm, about 30 kOhm, with no loop
* (so no loop to keep stable, design note 59); the channels' common mode (2 x 5 pF of MIM and
* varactor) then settles through 15 kOhm (the two 30 kOhm in parallel) and that 1/gm: a time
* constant of about 0.45 us by hand, 0.4-0.55 us read from the carrier after a Vtune step and
* after the start (the carrier every 0.25 us, schematic core, tt; benches/steps.sp's header).
* The noise at the varactors' control voltage at 100 kHz
* (.noise with each device's share, schematic, tt; design note 61) is about 100 nV/rtHz, led by
* vm's: the mirror XMM1-XMP1-XMP2's current noise into vm, which XCM (about 130 kOhm at 100 kHz)
* can only partly filter in the area the core has; then XMF's current noise through XMR's 1/gm,
* the tank's common mode through the MIMs (vnw's mirror and the DAC's reference), the 10 kOhm
* data source (13 nV/rtHz) and the two 30 kOhm (11 nV/rtHz each). Current is the lever (R35):
* the references share the 3 uA that the plan allows.
* Current: Im 0.35 uA (twice, the PMOS mirror's two sides), XMR's sink 1.2 uA, vnw's 1.0 uA:
* 2.9 uA in all.
.subckt munco_vref ibias en vch vnw vdd vss
* ---- vm: 0.35 uA from ibias (nfet_01v8 1.4/2 um, 1.4/24 of the DAC's 24/2 um reference unit at
* 6 uA), turned round by a pfet_01v8 mirror of 4/2 um (wide, so that its output keeps 0.3 V of
* headroom over vm = 1.0 V at ss_cold on 1.62 V)
XMM1 pd ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vm pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMD: nfet_01v8 5.8/4 um at 0.35 uA, the current density of XMR (20/4 um at 1.2 uA), so that
* their thresholds and overdrives cancel in vch
XMD vm vm r vss sky130_fd_pr__nfet_01v8 w=5.8 l=4 ad=1.68 as=1.68 pd=12.2 ps=12.2
* RM: 1050 um x 0.35 um of res_high_po_0p35, about 1 MOhm: Im*RM about 0.35 V
XRM r vss vss sky130_fd_pr__res_high_po_0p35 l=1050
* XCM: vm's filter, two nfet_01v8 gates of 40 um x 20 um over vss (5 fingers of 8 um each), about
* 14 pF in all: with RM a pole near 11 kHz, ten times under the 100 kHz offset (two halves, so
* the layout can place one under each side's coupling MIMs)
XCM1 vss vm vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=5 ad=11.6 as=13.9 pd=89.3 ps=107.2
XCM2 vss vm vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=5 ad=11.6 as=13.9 pd=89.3 ps=107.2
* ---- vch: XMR, the replica follower, nfet_01v8 20/4 um (2 fingers of 10 um): 80 um^2, since its
* flicker noise reaches vch unfiltered (at 2/0.5 um it was the largest term, about 100 nV/rtHz at
* 100 kHz; design note 61); its sink nfet_01v8 4.8/2 um, 4.8/24 of the reference unit: 1.2 uA,
* the largest share of the budget, for XMR's gm (review R35)
XMR vdd vm vch vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XMF vch ibias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.39 as=1.39 pd=10.18 ps=10.18
* ---- n-well bias of the VCO's PMOS pair: vnw = vdd - I*R, 1.0 uA from a mirror of ibias into
* 326 um x 0.35 um of res_high_po_0p35 (about 300 kOhm): 0.31-0.40 V of forward body bias over
* the corners and 1.5-1.98 V, as before with half the current and twice the resistor (the 3 uA
* budget of review R35). A forward-biased source-well junction takes its current from the same
* 1 uA, so at 125 C the bias falls back by itself rather than run away. Its parasitic vertical
* PNP (source, n-well, substrate; not in the MOSFET model) conducts only while the bias is on:
* en low opens XSW, vnw rises to vdd and the junction is released (review R29).
* Mirror: nfet_01v8 W = 3.75 um, L = 2 um: 3.75/24 of the reference unit's 6 uA, plus 7% for its
* Vds: 1.0 uA.
XMNW vnw ibias s vss sky130_fd_pr__nfet_01v8 w=3.75 l=2 ad=1.09 as=1.09 pd=8.08 ps=8.08
* en switch in the mirror's source: W = 1 um, L = 0.15 um, a few mV at 1 uA
XSW s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNW vdd vnw vss sky130_fd_pr__res_high_po_0p35 l=326
.ends munco_vref
