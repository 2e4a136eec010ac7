* munco_cmp: 4-input PMOS-input dynamic comparator (StrongARM latch behind a PMOS integrator)
*
* q = 1 when v(inp) - v(inn) > v(thp) - v(thn), decided on clk's rising edge and held in an SR
* latch until the next decision. en low: tail off, every node reset, no static current.
*
* Why not the plain flipped StrongARM (PMOS inputs over a PMOS/NMOS latch): SKY130's pfet_01v8
* has |Vt| = 1.0-1.27 V at these lengths, so its source would sit at Vcm + 1.2 V, above 1.62 V
* at -40 C; pfet_01v8_lvt leaves the tail at Vcm + 0.55-0.8 V, and then the latch stacked on the
* pair's drains has no room to regenerate before the pair's drains reach the tail (triode,
* the gate-channel charge then kicks inp - inn by mV). So the pair only integrates onto its
* drains x, y from 0 V, and an NMOS StrongARM latch takes x, y as its inputs (two tails).
*
* Kickback (budget 1 mV differential on 1 pF holds): the tail is a steady current source while
* en is high, so the pair's channel charge does not change at a decision; x and y rise together
* from 0 to about 0.6 V, and a self-timed reset clears x, y and the latch as soon as q has the
* result, long before the pair's drains could reach its source.
* Offset: four equal pfet_01v8_lvt inputs, 60 um2 each (Avt 10.9 mV.um: 1.4 mV each, 2.8 mV
* for the four); the latch inputs' mismatch is divided by the integrator's gain (about 3).
* Simulation: the decision and its self-timed reset last about 1 ns; a transient step longer than
* that can jump over the whole event, so a bench that has nothing else fast limits its step
* (50 ps or less) around decisions.
*
.subckt munco_cmp inp inn thp thn clk en q vdd vss
*
* ---- enable: the tail conducts only while en is high ----
XE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- integrator: tail current source and the two input pairs ----
* tail: long lvt PMOS fully on (Vsg = vdd), a few uA; steady while en is high, so the pairs'
* source and channel charge stay put through a decision (no kick); lvt so that it still
* conducts at 1.5 V with its drain at Vcm + 0.8 V.
XMT tail enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inputs: lvt for headroom (source at Vcm + 0.55-0.8 V); W*L = 60 um2 each for sigma(Vt) = 1.4 mV;
* four separate devices (independent mismatch); bulk on vdd (one n-well; the body effect lifts
* the tail, which leaves x, y more room at low common mode).
* x collects inp and thn, y collects inn and thp: x rises faster when inp + thn < inn + thp.
XI1 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI2 x thn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI3 y inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI4 y thp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* reset of the integrating nodes; in reset the tail current flows here (a few uA while en high)
XR1 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- latch: NMOS StrongARM driven by the ramps x, y (no clocked tail: x, y start at 0 V) ----
* latch inputs: lvt so that they conduct at x = 0.4-0.6 V, below the pairs' triode edge even at
* Vcm = 0.1 V; 8 um2 each (Avt 5.5 mV.um: 1.9 mV, about 0.6 mV at the input after the gain).
XDX px x vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDY py y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pair: minimum size, it regenerates in well under 1 ns, far more than 5 MHz needs
XLN1 ox oy px vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 oy ox py vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 ox oy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 oy ox vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and inner nodes to vdd while not evaluating
XP1 ox ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 oy ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 px ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 py ev vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- output buffers: equal loads on ox and oy that do not depend on q (a load that followed
* q's state gave a 2.5 mV systematic offset) ----
XO1 oxb ox vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2 oxb ox vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO3 oyb oy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO4 oyb oy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- SR latch holding q until the next decision: q = nor(oxb, qb, enb), qb = nor(oyb, q) ----
* oy falls (oyb rises) when y was faster, i.e. inp - inn > thp - thn: q = 1.
* enb clears q while en is low (XA5, XA6): with oxb = oyb = 0 the latch alone has a third,
* balanced state, which an operating point finds (q = qb at mid-rail: 8 uA through each NOR at
* ss_hot, 16 uA in all, in the standby bench; design note 64); cleared, q is low and the block
* draws only leakage while off. The FSM reads q only after a decision, with en high.
XA6 a0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA1 a1 oxb a0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA2 q qb a1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XA3 q oxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA5 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1 b1 oyb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XB2 qb q b1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XB3 qb oyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* ---- self-timed reset ----
* nd = nor(oxb, oyb) falls once either output has fallen; two slow inverters (L = 1) delay it so
* that the SR latch has flipped before the reset clears ox, oy: ndd.
XK1 k1 oxb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XK2 nd oyb k1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XK3 nd oxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4 nd oyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK5 d1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK6 d1 nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK7 ndd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK8 ndd d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* arm latch: set while clk is low, cleared by the decision; armed = nand(clk, armb),
* armb = nand(ndd, armed). One decision per clk pulse however long clk stays high.
XS1 armed clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2 armed armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3 armed clk s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4 s3 armb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS5 armb ndd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS6 armb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS7 armb ndd s7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS8 s7 armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* evaluate only while clk, en and armed are all high: rst = nand(clk, en, armed), ev = not rst
XN1 rst clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3 rst armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 rst clk n4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN5 n4 en n5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN6 n5 armed vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XV1 ev rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XV2 ev rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
