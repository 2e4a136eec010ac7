* munco_envdet: envelope detector of the tank, with a replica on the tank common mode.
*
* env: two NMOS source followers, gates on tankp and tankn, share one source node with a
* hold capacitor and a bias sink. In weak inversion the hold node settles where the mean of
* the two exponential follower currents equals the sink:
*   env - rep = n*Ut*ln I0(A/(2*n*Ut)),  A = differential peak of tankp - tankn.
* Measured (benches/envdet_curve.sp): this law with n = 1.77 at tt, 1.65 at 125 C, 1.95 at
* -40 C fits A = 50..300 mV within 1%; env - rep = 0.36 of A/2 at A = 150 mV, tt.
* rep: the same two followers with both gates on the tank common mode cm (a tap of two equal
* res_high_po from tankp and tankn), the same hold capacitor and the same sink, so that rep
* sits where env sits at A = 0 and looks like env to the comparator's kickback (review R10).
*
* Body: each follower pair sits in its own p-well in deep n-well, body tied to its source
* (env or rep). That gives the n*Ut law above instead of the Ut law of a body on vss (by hand
* 0.35-0.5 of A/2 rather than 0.25-0.35, review R4) and removes the body effect from the
* level. The p-well to deep n-well junction adds to the hold capacitor, equally on env and rep.
* Drawn (layout/munco_envdet.tcl): each p-well is a 3.85 x 8.39 um opening in the n-well ring
* and bar over one deep n-well, which its n-well ring ties to vdd. Magic's C-only extraction
* (signoff extract, the kit's `defaultoverlap pwell well dnwell dwell 120`: 120 aF/um^2, no
* diode device) carries the junction as a capacitance from each p-well to the deep n-well's
* node: 32.3 um^2, 3.88 fF from env to vdd and 3.88 fF from rep to vdd (5.3 and 5.0 fF with
* the wiring between those nets). LVS compares no parasitic capacitance, so this netlist has
* no device for it; the extracted netlist, which the benches simulate once the layout is
* listed, has the capacitors. The followers' gates are contacted at one end only (the env
* pair's towards the tap; the replica pair is the same cell upside down), which keeps 0.15 fF
* of unused contact off each tank side.
* Low-Vt followers: env sits one Vgs(lvt) = 0.44 V (tt) below the tank common mode, which keeps
* the sinks saturated down to a common mode of ~0.6 V at ss_cold, 1.62 V (standard nfet_01v8
* followers starve there; measured at ss_cold, env - rep at A = 150 mV fell 12% at a common
* mode of 0.67 V and collapsed at 0.57 V). The cost is mismatch: sigma(env - rep) ~ 3 mV
* against ~2.4 mV.
*
* rst high (one 200 ns clock cycle, the FSM's det_rst) grounds both hold capacitors and opens
* the followers' drains. A follower with a hold capacitor is a peak detector: it charges its
* node fast (the follower's exponential current) but discharges it only by the sink, Ib/Ch.
* Resetting to vss makes every trial approach its level from below, fast, and forgets the
* previous trial's larger amplitude. Opening the drains during reset removes the crowbar of
* the followers at Vgs ~ 1 V into the reset switches (350 uA measured at tt, A = 300 mV, for
* 200 ns of every 1.6 us trial; 1.7 uA with the switches).
*
* Bias: no bias port. Iref = (v(en) - Vgs(XB0))/RB flows from en (a vdd-high logic level)
* into a long-channel diode and is mirrored 1:1 into the two sinks, so en low removes all
* current (5 pA left at tt, 0.25 nA at 125 C). Iref follows (vdd - 0.65 V)/RB: -16% at
* 1.62 V, +16% at 1.98 V, and 1/RB over the res corners: the whole block draws 5.2 uA at tt,
* 3.9 uA at ss (1.62 V, res high), 6.9 uA at ff_cold (1.98 V, res low); temperature moves it
* under 2%. env - rep depends on the bias only through the followers' inversion level, so
* these shifts move it little (halving the sinks moved it +4% at A = 150 mV, on a
* first cut with standard-Vt W = 4 followers).
*
* Loads on the tank: one follower gate (W*L = 3 um^2, weak inversion, source held by Ch)
* plus one tap resistor's parasitic: 16.5-17.4 fF a side small-signal, 14.6-16.3 fF at
* A = 150-300 mV (budget 20 fF). The tap (2R = 216 kOhm) loads the tank with 216 kOhm
* differential, against Rp = 2.57 kOhm (1.2%).
*
* Hold C = 1 pF MIM on env and on rep: tau = Ch*n*Ut/Ib ~ 25 ns; env - rep within 3% of its
* final 150-250 ns after rst falls (budget 1.2 us); ripple at 868 MHz <= 1.1 mV pp at
* A = 300 mV, against a 20-40 mV threshold; a 10 fC kick moves each node 10 mV, equally.

.subckt munco_envdet tankp tankn rst en env rep vdd vss

* common-mode tap: 2 x 108 kOhm res_high_po (2R >= 130 kOhm by the tank's loss budget). Named
* res_high_po_0p35, the device Magic extracts from the kit's 0.35 um generator (the same model
* as res_high_po at w = 0.35); drawn as five straight 22 um segments each in series, which LVS
* merges into l = 110, beside each other with a dummy segment at each side.
XRP tankp cm vss sky130_fd_pr__res_high_po_0p35 l=110
XRN tankn cm vss sky130_fd_pr__res_high_po_0p35 l=110

* env followers: W/L = 12 keeps ~0.9 uA each in weak inversion (gm/Id = 24/V); W*L = 3 um^2
* is the most gate the 20 fF a side allows, and gives sigma(Vt) = 3.2 mV a device (lvt).
XF1 dfe tankp env env sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF2 dfe tankn env env sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica followers, the same devices, gates on cm
XR1 dfr cm rep rep sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2 dfr cm rep rep sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drain switches, open during rst (no crowbar into the reset switch); drop of a few mV at 2 uA
XPE dfe rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR dfr rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches to vss: Ron of a few kOhm empties 1 pF well within the 200 ns cycle
XKE env rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR rep rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors, equal on env and rep: 1 pF MIM (2 fF/um^2), bottom plate on vss
XCE env vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCR rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias: RB (~640 kOhm) from en into the diode XB0, mirrored 1:1 into the sinks XSE, XSR.
* Long channel (L = 4) for output resistance and matching; Vdsat ~ 0.12 V leaves the sinks
* saturated down to env ~ 0.15 V. Sink mismatch adds about 1 mV (sigma) to env - rep.
* Drawn as one row of two fingers of 2/4 each (W = 4 in all; LVS merges the parallel fingers)
* on one centroid, d E R B B R E d (E = XSE, R = XSR, B = XB0, d a dummy finger on vss), so a
* gradient along the row moves XSE and XSR alike: three diffusions, [d E] [R B B R] [E d],
* since two fingers of different devices cannot share a drain strip. Every env and rep drain
* is at a diffusion's end facing a gap, and their drops to the env, rep and nb lines are mirror
* images about the row's centre. RB: one snake of 40 segments, which Magic extracts as
* l = 661.4 (LVS: sizes within 1%).
XRB en nb vss sky130_fd_pr__res_high_po_0p35 l=660
XB0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSE env nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSR rep nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends munco_envdet
