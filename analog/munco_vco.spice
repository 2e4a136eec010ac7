* munco_vco: complementary cross-coupled LC VCO core (the 47 nH coil is off chip) with
* inversion-mode nfet_01v8 varactors on vtune.
*   tankp, tankn  tank nodes (coil and trim bank across them)
*   tail          NMOS pair's common source, fed by munco_dac
*   vtune         FSK data: the varactors' source/drain; capacitance falls as vtune rises
*   vvar          varactor gate bias from munco_vref (derived from ibias), review R1
* The PMOS sources sit on vdd, so the tank common mode is vdd - Vsg_p and the tail node is
* vdd - Vsg_p - Vgs_n; both pairs work in weak to moderate inversion (gm/Id 17-30 /V) to keep
* that stack low at ss_cold (review R8) and to give about equal gm_n and gm_p.
.subckt munco_vco tankp tankn tail vtune vvar vdd vss
* NMOS pair, nfet_01v8_lvt: W = 24 um (8 fingers of 3 um), L = 0.15 um. At 20 uA a device
* gm/Id = 23 /V (tt), Vgs = 0.56 V (tt) and 0.65 V (ss_cold); Cgs about 40 fF a device.
XMN1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.5 ps=46.1
XMN2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=12 ad=5.22 as=6.09 pd=39.5 ps=46.1
* PMOS pair, pfet_01v8: W = 72 um (12 fingers of 6 um), L = 0.15 um, three times the NMOS width
* for the hole mobility, so gm_p approaches gm_n; Vsg = 0.68 V (tt) and 0.86 V (ss_cold) at 20 uA.
XMP1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.1 pd=126 ps=138
XMP2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=20 ad=17.4 as=19.1 pd=126 ps=138
* Varactors (review R1, R2): gate AC-coupled to the tank by a MIM and biased at vvar through
* res_high_po, so the C-V step sits near vtune = 0.9 V whatever the tank common mode; S/D on
* vtune, body on vss. 30 fingers of 5 um x 0.5 um: Cmax about 0.63 pF, Cmin about 0.15 pF a
* side; L = 0.5 um keeps the channel's series resistance small (Q of the varactor > 50).
XCVP tankp gp sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XCVN tankn gn sky130_fd_pr__cap_mim_m3_1 w=46 l=46
* coupling MIM: 38 um x 38 um, about 2.9 pF, 4.6 x the varactor's Cmax (plan: >= 5x; see notes)
XVP vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=35.5 pd=262 ps=272
XVN vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=35.5 pd=262 ps=272
* gate bias: 100 um x 0.35 um of res_high_po, about 95 kOhm a side, 74 x the tank's
* single-ended Rp (1.28 kOhm), so the bias adds about 1.4% to the tank loss.
XRBP gp vvar vss sky130_fd_pr__res_high_po w=0.35 l=100
XRBN gn vvar vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends munco_vco
