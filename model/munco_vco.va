// munco_vco: envelope model of munco_core (VCO pairs, tail DAC, trim bank, varactors) on the
// bench coil. Continuous time only (OpenVAF: no cross, timer, transition, idtmod or absdelay):
// the code, trim and enable inputs are read through smooth steps, so the model has no events.
//
// State: the tank's energy as E = A^2, with A the differential peak amplitude of
// v(tankp) - v(tankn). For a parallel tank of differential capacitance Cd, loss conductance Gp
// and the pairs' negative conductance Gm(A) (describing function at amplitude A),
//   dA/dt = A (Gm(A) - Gp) / (2 Cd),   so   dE/dt = E (Gm(A) - Gp) / Cd + Gp afl^2 / Cd.
// The last term is the tank's own noise, which holds a dead tank at A = afl (its kT/C, 40 uV)
// and lifts it near threshold (A^2 = afl^2 Gp / (Gp - Gm)); it keeps E above zero.
//
// Tail current: Ib = en * (sum of the bits' currents) * (1 + kdibl * code); each bit has its
//   own current (ibit0..ibit4: a sample's DAC mismatch moves them one by one), and kdibl is the
//   units' rise with the tail's level as the code grows.
// Pairs: small-signal Gm0 = gmk * (Ib / 1 uA)^gma (fitted from .ac around threshold). At large
//   amplitude the pairs steer the whole tail current, whose fundamental is (4/pi) Ib, so
//   Gm -> eta (4/pi) Ib / A (eta: the share that reaches the tank). Between the two,
//   Gm(A) = Gm0 / (1 + x^nlim)^(1/nlim),   x = A Gm0 / (eta (4/pi) Ib)
//   which gives the steady state A = eta (4/pi) Ib / Gm0 * ((Gm0/Gp)^nlim - 1)^(1/nlim), tending
//   to eta (4/pi) Ib Rp well above threshold. Threshold: Gm0(Ib) = Gp.
// Slow state sl (V): the tank's slowest node (the varactors' gate bias behind its poly
//   resistor) follows the amplitude, dsl/dt = (asl (A/asl)^ms - sl)/taus (ms > 1: it is
//   pumped by the swing's largest peaks), and raises the tank's loss:
//   Gp -> Gp (1 + kv sl). It moves the amplitude by several per cent over microseconds; a dead
//   tank (sl = afl) has the small-signal threshold Gm0 = Gp.
// Tank loss and capacitance against trim: Gp = gp0 + gpt0 t0 + gpt1 t1 + gpt2 t2, and
//   Cd = ct(trim) + cvm + cvd tanh((vtune - vmid)/vw) (the varactors' C-V step around vmid).
// Carrier: fc = 1 / (2 pi sqrt(lcoil Cd)), brought out in GHz as the voltage of node fc.
// Every fitted figure is a parameter; model/fit.py writes them for each corner.
`include "disciplines.vams"
`include "constants.vams"

module munco_vco(d4, d3, d2, d1, d0, en, t2, t1, t0, vtune, amp, fc, ib);
  input d4, d3, d2, d1, d0, en, t2, t1, t0, vtune;
  output amp, fc, ib;
  electrical d4, d3, d2, d1, d0, en, t2, t1, t0, vtune, amp, fc, ib;
  electrical e;                                  // state E = A^2 (V^2, held as a voltage)
  electrical sl;                                 // slow state (V)

  // logic inputs: switch at vth over a smooth step of width vsw (no events)
  parameter real vth   = 0.9;                    // V, vdd/2
  parameter real vsw   = 0.02;                   // V
  // tail DAC
  parameter real ibit0 = 6e-6   from (0:inf);    // A, delivered current of d0 alone
  parameter real ibit1 = 12e-6  from (0:inf);    // A, d1
  parameter real ibit2 = 24e-6  from (0:inf);    // A, d2
  parameter real ibit3 = 48e-6  from (0:inf);    // A, d3
  parameter real ibit4 = 96e-6  from (0:inf);    // A, d4
  parameter real kdibl = 0;                      // 1/code, units' rise with the code
  // pairs
  parameter real gmk   = 6e-5   from (0:inf);    // S at 1 uA of tail
  parameter real gma   = 0.7    from (0:2];      // Gm0's exponent in Ib
  parameter real eta   = 1.0    from (0:2];      // share of (4/pi) Ib that reaches the tank
  parameter real nlim  = 2.0    from [1:20];     // sharpness of the current limit
  parameter real kv    = 0      from [0:inf);    // 1/V, the loss's rise with the slow state
  parameter real taus  = 3e-6   from (0:inf);    // s, the slow state's time constant
  parameter real ms    = 1      from [1:8];      // the slow state's power of A
  parameter real asl   = 0.3    from (0:inf);    // V, its reference amplitude
  // tank
  parameter real gp0   = 3.9e-4 from (0:inf);    // S, loss at trim 0
  parameter real gpt0  = 0;                      // S, loss added by trim bit 0
  parameter real gpt1  = 0;                      // S, trim bit 1
  parameter real gpt2  = 0;                      // S, trim bit 2
  parameter real ct0   = 1.2e-12;                // F, differential capacitance at trim 0, less varactors
  parameter real ctb0  = 0.05e-12;               // F, trim bit 0
  parameter real ctb1  = 0.1e-12;                // F, trim bit 1
  parameter real ctb2  = 0.2e-12;                // F, trim bit 2
  parameter real cvm   = 0.2e-12;                // F, varactors at the middle of their step
  parameter real cvd   = 0.05e-12;               // F, half the step (positive: C rises with vtune, review R41)
  parameter real vmid  = 0.9;                    // V, middle of the step
  parameter real vw    = 0.3    from (0:inf);    // V, width of the step
  parameter real lcoil = 47e-9  from (0:inf);    // H
  parameter real afl   = 40e-6  from (0:inf);    // V, the dead tank's amplitude (kT/C)
  parameter real tsc   = 1e-9   from (0:inf);    // s, scale of the state's equation (numerics)

  real b0, b1, b2, b3, b4, ben, k0, k1, k2, code, ibt, gm0, gp, cd, a, x, gm;

  analog begin
    b0  = 0.5 * (1 + tanh((V(d0) - vth) / vsw));
    b1  = 0.5 * (1 + tanh((V(d1) - vth) / vsw));
    b2  = 0.5 * (1 + tanh((V(d2) - vth) / vsw));
    b3  = 0.5 * (1 + tanh((V(d3) - vth) / vsw));
    b4  = 0.5 * (1 + tanh((V(d4) - vth) / vsw));
    ben = 0.5 * (1 + tanh((V(en) - vth) / vsw));
    k0  = 0.5 * (1 + tanh((V(t0) - vth) / vsw));
    k1  = 0.5 * (1 + tanh((V(t1) - vth) / vsw));
    k2  = 0.5 * (1 + tanh((V(t2) - vth) / vsw));

    code = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;
    ibt  = ben * (b0 * ibit0 + b1 * ibit1 + b2 * ibit2 + b3 * ibit3 + b4 * ibit4)
           * (1 + kdibl * code) + 1e-12;
    gm0  = gmk * pow(ibt / 1e-6, gma);
    gp   = gp0 + k0 * gpt0 + k1 * gpt1 + k2 * gpt2;
    cd   = ct0 + k0 * ctb0 + k1 * ctb1 + k2 * ctb2 + cvm + cvd * tanh((V(vtune) - vmid) / vw);

    a  = sqrt(max(V(e), 1e-18));
    gp = gp * (1 + kv * V(sl));
    x  = a * gm0 / (eta * 4 / `M_PI * ibt);
    gm = gm0 / pow(1 + pow(x, nlim), 1 / nlim);

    // tsc dE/dt = tsc (E (Gm - Gp) + Gp afl^2) / Cd, as a node equation of node e
    I(e) <+ ddt(tsc * V(e));
    I(e) <+ -tsc * (V(e) * (gm - gp) + gp * afl * afl) / cd;

    // taus dsl/dt = asl (A/asl)^ms - sl
    I(sl) <+ ddt(tsc * V(sl));
    I(sl) <+ -tsc * (asl * pow(a / asl, ms) - V(sl)) / taus;

    V(amp) <+ a;
    V(fc)  <+ 1e-9 / (2 * `M_PI * sqrt(lcoil * cd));
    V(ib)  <+ ibt * 1e6;                         // uA
  end
endmodule
