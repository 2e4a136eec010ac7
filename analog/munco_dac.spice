* munco_dac: 5-bit binary-weighted NMOS tail current DAC, LSB = ibias = 6 uA.
* 31 separate long-channel units mirror one reference unit at ibias (1:1). Units are separate
* instances, never m=, so each draws its own mismatch and the layout places them, with the
* reference unit, in a common-centroid array. Bit k has 2^k units; its branch passes an en
* switch and a dk switch in series to tail. en gates every branch while the reference stays
* biased, so the DAC restarts at its code without waiting for the mirror.
*
* Headroom (review R8): under the oscillating VCO the tail sits only 0.11-0.13 V above vss at
* ss_cold, code 8, so the units work at a Vds of about 0.12 V, at the edge of saturation. A
* plain diode reference works at Vds = Vgs = 0.65 V, and the units delivered 0.90 of its
* current there (dac_headroom, ss_cold, first cut). Here the reference unit XMR works at the
* tail's level instead: XMC, a wide nfet_01v8_lvt with its gate on the same node, holds XMR's
* drain r at Vgs(XMR) - Vgs(XMC) = 0.10-0.13 V over the corners (an .op at each corner). A
* unit at the same Vds then copies ibias whether it is saturated or not: a DC sweep of one
* unit's drain at ss_cold gave 0.97 of ibias at 80 mV, 1.01 at 0.12 V and 1.08 at 0.44 V
* (drain-induced barrier lowering at L = 2 um); at ss_hot 0.90, 1.01 and 1.11.
*
* Unit: nfet_01v8 W = 24 um, L = 2 um (W*L = 48 um^2, current mismatch about 1% sigma; W/L = 12
* puts 6 uA in moderate inversion, Vdsat about 0.1 V at -40 C).
* XMC: nfet_01v8_lvt W = 32 um (8 fingers of 4 um, as drawn), L = 1 um: its Vgs is about 0.11 V below the
* unit's at 6 uA, which sets r; wider lowers r towards triode, narrower raises it above the tail.
* Switches: nfet_01v8 W = 4 um, L = 0.15 um per unit current (m = 2^k; switches need not match);
* Ron about 0.5 kOhm each at 1.62 V, so the en and dk switches drop about 6 mV at every bit.
.subckt munco_dac tail ibias d4 d3 d2 d1 d0 en vdd vss
* reference: XMC (gate and drain on ibias) holds the reference unit's drain at r
XMC ibias ibias r vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=41.2 ps=51.6
XMR r ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* bit 0: 1 unit(s) on node n0
XMU01 n0 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME0 n0 en e0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD0 e0 d0 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 1: 2 unit(s) on node n1
XMU02 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU03 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME1 n1 en e1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD1 e1 d1 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2: 4 unit(s) on node n2
XMU04 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU05 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU06 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU07 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME2 n2 en e2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 e2 d2 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 3: 8 unit(s) on node n3
XMU08 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU09 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU10 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU11 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU12 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU13 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU14 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU15 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME3 n3 en e3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 e3 d3 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 4: 16 unit(s) on node n4
XMU16 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU17 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU18 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU19 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU20 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU21 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU22 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU23 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU24 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU25 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU26 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU27 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU28 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU29 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU30 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU31 n4 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME4 n4 en e4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 e4 d4 tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends munco_dac
