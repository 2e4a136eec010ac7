* munco_vref: bias voltages made from ibias: the varactor gate bias vvar (review R1) and the
* VCO's PMOS n-well bias vnw.
* vvar = I*R + Vgs of a diode-connected nfet_01v8 that carries the same small current. The
* varactor's C-V step falls where vvar - vtune = Vth(nfet_01v8, Vsb = vtune), so the diode's
* Vgs tracks the varactor's threshold over process and temperature and the step's middle sits
* near vtune = I*R + (Vgs - Vth). Where vvar would exceed vdd - 0.15 V (slow corners on
* 1.62 V) the PMOS source saturates against vdd and clips it. Step middle at the four corners
* on the extracted core: 0.82-0.95 V (vtune_sweep, small-signal, trim 3, CI check of 1240220).
.subckt munco_vref ibias vvar vnw vdd vss
* NMOS mirror of the DAC's reference unit (24/2 um at 6 uA), W = 15 um, L = 2 um: 4 uA (the DAC's
* reference works at Vds = 0.1 V, this mirror at about 1 V, where L = 2 um gives 7% more)
XMN1 p1 ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS 1:1 mirror, long channel for output resistance: Vsd headroom about 0.15 V
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP2 vvar p1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
* threshold-tracking diode: W/L = 2/1, near weak inversion at 4 uA, so Vgs is close to Vth
XMD vvar vvar r1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I*R = 4 uA * 175 kOhm = 0.70 V: res_high_po 0.35 um x 190 um (about 320 Ohm/sq). 0.86 V put the
* step at 1.17 V at ss_hot on 1.98 V, where vvar is not clipped, and 433.92 MHz fell between
* two trim codes (tune, review R13); 0.70 V kept it at 0.76-1.09 V over every corner and supply
* in the first cut (schematic, 48-finger varactors).
XR1 r1 vss vss sky130_fd_pr__res_high_po_0p35 l=190
* decoupling of vvar: 20 um x 20 um MIM, 0.8 pF, keeps the tank's common-mode ripple off it
XCD vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* n-well bias of the VCO's PMOS pair: vnw = vdd - I*R, 2 uA from a mirror of ibias into
* 163 um x 0.35 um of res_high_po_0p35 (about 150 kOhm): 0.31-0.40 V of forward body bias over
* the corners and 1.5-1.98 V (an .op at each). A forward-biased source-well junction takes
* its current from the same 2 uA, so at 125 C the bias falls back by itself (0.34 V at ss_hot,
* 0.4 uA through the junction) rather than run away. Its parasitic vertical PNP (source,
* n-well, substrate; not in the MOSFET model) carries about 1 uA to the substrate at 125 C by
* hand (beta 16, Is of the pair's 38 um^2 of source), nothing measurable at 27 C.
* Mirror: nfet_01v8 W = 7.5 um, L = 2 um: 7.5/24 of the reference unit's 6 uA, plus 7% for
* its Vds (its drain sits about 0.35 V under vdd, the reference's at 0.1 V): 2.1-2.2 uA.
XMNW vnw ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRNW vdd vnw vss sky130_fd_pr__res_high_po_0p35 l=163
.ends munco_vref
