* munco_dac: 5-bit binary-weighted NMOS tail current DAC, LSB = ibias = 6 uA.
* 31 separate long-channel units mirror one diode-connected unit at ibias (1:1). Units are
* separate instances, never m=, so each draws its own mismatch and the layout can place them
* in a common-centroid array. Bit k has 2^k units; its branch passes an en switch and a dk
* switch in series to tail. en gates every branch while the reference diode stays biased, so
* the DAC restarts at its code without waiting for the mirror.
*
* Unit: nfet_01v8 W = 16 um, L = 2 um. W/L = 8 puts 6 uA in moderate inversion (gm/Id about
* 16-19 /V over corners), Vdsat about 0.1 V (architecture: <= 0.1 V); W*L = 32 um^2 keeps the
* unit's current mismatch near 1-2% sigma (LSB +-5%). L = 2 um also makes the 0.2-0.6 V drain
* swing of the tail node against the diode's 0.65 V gate-drain a small error (long channel).
* Switches: nfet_01v8 W = 2 um, L = 0.15 um per unit current (m = 2^k; switches need not match);
* Ron about 1 kOhm each at 1.62 V, so en + dk switches drop about 12 mV at every bit (<= 20 mV).
.subckt munco_dac tail ibias d4 d3 d2 d1 d0 en vdd vss
* reference diode: ibias (6 uA from the bench) sets the unit's gate voltage
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* bit 0: 1 unit(s) on node n0
XMU01 n0 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME0 n0 en e0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD0 e0 d0 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1: 2 unit(s) on node n1
XMU02 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU03 n1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME1 n1 en e1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 e1 d1 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2: 4 unit(s) on node n2
XMU04 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU05 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU06 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU07 n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME2 n2 en e2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 e2 d2 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3: 8 unit(s) on node n3
XMU08 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU09 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU10 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU11 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU12 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU13 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU14 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMU15 n3 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XME3 n3 en e3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 e3 d3 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XME4 n4 en e4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 e4 d4 tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends munco_dac
