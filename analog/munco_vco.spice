* munco_vco: complementary cross-coupled LC VCO core (the 47 nH coil is off chip) with
* inversion-mode nfet_01v8 varactors on vtune.
*   tankp, tankn  tank nodes (coil and trim bank across them)
*   tail          NMOS pair's common source, fed by munco_dac
*   vtune         FSK data: the varactors' source/drain; capacitance falls as vtune rises
*   vvar          varactor gate bias from munco_vref (derived from ibias), review R1
*   vnw           the PMOS pair's n-well, about 0.3-0.4 V below vdd (munco_vref): forward body bias
* The PMOS sources sit on vdd, so the tank common mode is vdd - Vsg_p and the tail node is
* vdd - Vsg_p - Vgs_n; both pairs work in weak to moderate inversion (gm/Id 17-30 /V) to keep
* that stack low at ss_cold (review R8) and to give about equal gm_n and gm_p.
.subckt munco_vco tankp tankn tail vtune vvar vnw vdd vss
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
* Varactors (review R1, R2, R26): gate AC-coupled to the tank by a MIM and biased at vvar through
* res_high_po, so the C-V step sits near vtune = 0.9 V whatever the tank common mode; S/D on
* vtune, body on vss. nfet_01v8_lvt, not nfet_01v8: the step falls where vgate - vtune is the
* device's threshold (with Vsb = vtune), and the lvt threshold is about 0.13 V lower (an .ac C-V
* sweep of the core at each corner), which brings vvar down to 1.33-1.49 V: vvar can then be held
* from a ground-referenced loop with 0.13 V of headroom at ss_cold on 1.62 V, where nfet_01v8's
* 1.6 V would have clipped against vdd and followed it (review R26). 64 fingers of 5 um x 0.5 um:
* Cmax about 1.1 pF, Cmin about 0.27 pF a side; L = 0.5 um keeps the channel's series resistance
* small. 64 fingers, not 48: with the PMOS pair's forward body bias the tank swings harder at the
* tune bench's code 20, and at ss_hot on 1.98 V neighbouring codes left gaps with 48 (design notes
* 22 and 25). A smaller varactor would lower KVCO (pushing and the gates' FM noise) but the gates'
* noise term stays above the tank's for any varactor that still spans the trim step (design note 43).
* coupling MIM: four parallel units of 26.5 um x 26.5 um a side (2809 um^2, about 5.6 pF), 5 x
* the varactor's Cmax (architecture: >= 5x); units, since the kit draws MIMs of at most 30 um (R23)
XCVP1 tankp gp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVP2 tankp gp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVP3 tankp gp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVP4 tankp gp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN1 tankn gn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN2 tankn gn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN3 tankn gn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCVN4 tankn gn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XVP vtune gp vtune vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=64 ad=46.4 as=47.1 pd=349 ps=359
XVN vtune gn vtune vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.5 nf=64 ad=46.4 as=47.1 pd=349 ps=359
* gate bias: 100 um x 0.35 um of res_high_po, about 95 kOhm a side, 74 x the tank's
* single-ended Rp (1.28 kOhm), so the bias adds about 1.4% to the tank loss.
XRBP gp vvar vss sky130_fd_pr__res_high_po_0p35 l=100
XRBN gn vvar vss sky130_fd_pr__res_high_po_0p35 l=100
.ends munco_vco
