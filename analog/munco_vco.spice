* munco_vco: complementary cross-coupled LC VCO core (the 47 nH coil is off chip) with
* inversion-mode nfet_01v8 varactors, gates on vtune.
*   tankp, tankn  tank nodes (coil and trim bank across them)
*   tail          NMOS pair's common source, fed by munco_dac
*   vtune         FSK data: the varactors' gates; capacitance rises and the carrier falls as vtune rises
*   vch           the varactors' channel bias from munco_vref (derived from ibias), review R39
*   vnw           the PMOS pair's n-well, about 0.3-0.4 V below vdd (munco_vref): forward body bias
* The PMOS sources sit on vdd, so the tank common mode is vdd - Vsg_p and the tail node is
* vdd - Vsg_p - Vgs_n; both pairs work in weak to moderate inversion (gm/Id 17-30 /V) to keep
* that stack low at ss_cold (review R8) and to give about equal gm_n and gm_p.
.subckt munco_vco tankp tankn tail vtune vch vnw vdd vss
* NMOS pair, nfet_01v8_lvt: W = 36 um (12 fingers of 3 um), L = 0.15 um. At W = 24 um and 20 uA
* a device gm/Id was 23 /V (tt) and Vgs 0.65 V (ss_cold); 36 um takes it deeper into weak
* inversion to lower the stack at ss_cold (review R8, design notes).
XMN1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.5 ps=46.1
XMN2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.5 ps=46.1
* PMOS pair, pfet_01v8: W = 120 um (20 fingers of 6 um), L = 0.15 um, about three times the NMOS
* width for the hole mobility, so gm_p approaches gm_n. At W = 72 um and 20 uA Vsg was 0.86 V at
* ss_cold, which starved the tail DAC; 120 um lowers it (dac_headroom, ss_cold).
* Body on vnw, its own n-well, forward biased 0.31-0.40 V from the sources: |Vt| falls by about
* 0.1 V, so at 1.5 V and ss_cold the balanced VCO draws 69 uA at code 16 instead of 37 uA (the
* stack, not the DAC, had starved it; design notes, the 1.5 V stretch). The source-well
* junction stays far from conduction at -40 and 27 C; at 125 C the bias source's 2 uA limits it.
XMP1 tankp tankn vdd vnw sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.1 pd=126 ps=138
XMP2 tankn tankp vdd vnw sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.1 pd=126 ps=138
* Varactors (review R39, R41-R45): inversion-mode nfet_01v8, the specification's device. Gates on
* vtune (the data input, a low-impedance pin; XCT bypasses it at the carrier), the channel (source
* and drain, node cp or cn) AC-coupled to its tank node through the MIMs and biased at vch
* (munco_vref, 0.27-0.37 V over the corners) through RB; body on vss. The capacitance rises as
* vtune - vch passes the threshold, so the carrier falls as vtune rises (R41). With vch near
* 0.3 V the C-V step's middle sits at vtune = 0.86-0.88 V at every corner (an .ac sweep of the
* schematic core, trim 3). No high gate bias is needed, so the device can be nfet_01v8 on a
* 1.62 V supply (design note 59).
* Size: 24 fingers of 5 um x 0.5 um a side, Cmax about 0.73 pF with overlap: 17-24 MHz of span
* inside 0.3-1.5 V at trim 3 on the schematic core, 13.5-16.1 MHz on the extracted core
* (vtune_sweep), sized at the worst corner for the locked reach over the 10.7 MHz trim step at
* ss_hot on 1.98 V (review R44); |KVCO| at 0.9 V then stands at 21-41 MHz/V small-signal and
* 20-39 MHz/V large-signal at the calibrated code (fsk), over the 15 MHz/V that the FM budget
* asks (design notes 59 and 61).
* coupling MIM: three units of 26.5 um x 26.5 um a side (about 4.3 pF), 5.5 x the varactor's
* Cmax with the channel's junction (review R45: at least 5 x); units, as the kit draws MIMs of at
* most 30 um (R23). Top plates on the tank.
XCVP1 tankp cp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVP2 tankp cp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVP3 tankp cp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN1 tankn cn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN2 tankn cn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN3 tankn cn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XVP cp vtune cp vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.1 pd=131 ps=136
XVN cn vtune cn vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=17.4 as=18.1 pd=131 ps=136
* channel bias: 32 um x 0.35 um of res_high_po, about 30 kOhm a side: 23 x the tank's single-ended
* Rp (1.28 kOhm) behind the MIM's divider, under the 5% of the tank's loss that review R36 allows;
* its own noise, about 22 nV/rtHz a side, reaches the varactors' control voltage as 11 nV/rtHz
* (.noise, schematic, tt), under vm's share (design note 61)
XRBP cp vch vss sky130_fd_pr__res_high_po_0p35 l=32
XRBN cn vch vss sky130_fd_pr__res_high_po_0p35 l=32
* vtune's bypass at the carrier: the gate of an nfet_01v8 of 10 um x 10 um over vss, about 0.9 pF
* with vtune above 0.7 V, so that the channels' common-mode ripple at twice the carrier does not
* reach the data source's 10 kOhm (review R38)
XCT vss vtune vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends munco_vco
