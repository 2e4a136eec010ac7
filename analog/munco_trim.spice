* munco_trim: 3-bit binary switched MIM bank across the tank (coarse carrier trim, static pins).
* Bit k puts 2^k unit pairs in circuit: tank side - MIM unit - bottom plate a/b - NMOS switch
* between the two bottom plates. A floating switch between the plates sees half the
* differential current of two grounded switches, so for the same loss it has half the
* junction capacitance in the off state.
* Unit: cap_mim_m3_1 11.5 um x 11.5 um, about 0.26 pF a side, 0.13 pF differential when on; the
* off state leaves a small residue (plate and switch junctions in series), so one LSB moves the
* carrier by 1.85-2.4% (tune, tt: 7.4-10.8 MHz a code).
* Switch: nfet_01v8, W = 28 um a unit (4 fingers of 7 um), L = 0.15 um: Ron = 27 Ohm a unit at tt
* and 42 Ohm at ss_hot (an .op at Vds = 10 mV), so Ron/2 * Cu * w = 0.017 at ss_hot with cap high,
* over the architecture's 0.015 (review R9); the tank's loss is measured whole in ith_ac.
* Static bias: on, two small NMOS pull the plates to vss (the switch's Vgs = vdd); off, two long
* PMOS pull them to vdd, which reverse-biases the switch's junctions under the swing. The
* pull-ups are about 0.4 MOhm, so they add under 0.5% to the tank's loss in the off state.
.subckt munco_trim tankp tankn t2 t1 t0 vdd vss
* ---- bit 0: 1 unit
XC0P tankp a0 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC0N tankn b0 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XS0 a0 t0 b0 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.2 ps=43.7
XD0A a0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD0B b0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0A a0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0B b0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 1: 2 units
XC1P1 tankp a1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC1P2 tankp a1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC1N1 tankn b1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC1N2 tankn b1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XS1 a1 t1 b1 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 m=2 ad=4.06 as=6.09 pd=29.2 ps=43.7
XD1A a1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1B b1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1A a1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1B b1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- bit 2: 4 units
XC2P1 tankp a2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2P2 tankp a2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2P3 tankp a2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2P4 tankp a2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2N1 tankn b2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2N2 tankn b2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2N3 tankn b2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XC2N4 tankn b2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XS2 a2 t2 b2 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 m=4 ad=4.06 as=6.09 pd=29.2 ps=43.7
XD2A a2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2B b2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2A a2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2B b2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- fixed part: two crossed MIMs of 18.4 um square (about 0.68 pF each, 1.36 pF differential), so
* that each tank side sees one top plate and one bottom plate (equal parasitics). 20 um on the
* schematic alone; 19.4 um for the 64-finger varactors' mean capacitance; 17.6 um for the drawn
* core's tank wiring (about 0.23 pF differential, design notes 25); 18.4 um for the nfet_01v8
* varactors of 24 fingers, whose mean capacitance is smaller: the schematic core's carrier at
* trim 3 and Vtune 0.9 V, tt, is then 464.1 MHz against the 64-finger core's 464.4 (design note 59).
XCFA tankp tankn sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCFB tankn tankp sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
.ends munco_trim
