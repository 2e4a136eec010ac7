"""The calibration on the envelope model: munco_tx_model (model/munco_tx_model.spice) with the
calibrate deck's timeline, one parameter set a deck and one ngspice process a deck.

Timeline (benches/calibrate.sp): clock 5 MHz, rising edges at k * 200 ns; rst_n rises at
0.5003 us (a falling clock edge); en high throughout; trim 3, Vtune 0.9 V. The run ends 1.2 us
after done (43 edges: 9.0 us). Figures: fail (v(fail) ever above vdd/2), the final code at
done + 1 us, the least and greatest amplitude over the 1 us after done, and the cycles from
rst_n's rise to done's rise, as calibrate counts them. A run whose done never rises prints
done = 0, and counts as a failed sample.
Samples: one deck and one ngspice process a sample, run one after another (about 0.2 s each).
Not one process for all: there, each sample would set its parameters with alterparam, then
reset and tran, and d_cosim's Verilator library, which stays loaded across reset, gave wrong
decisions in 1-8% of the runs after the first (design note 38); the first run of a process
never did. A sample's values (SAMPLED) are written into its own deck's .param lines.
The model's card (vco_card) and its parameters (params_text) are written here only; the
benches model (model/ith.py), model_cal and yield all take them from this module.
"""
import os

import spice

# the Verilog-A model's parameters (model/munco_vco.va) that the fit sets, as m_<name> params
VCO_PARAMS = ["ibit0", "ibit1", "ibit2", "ibit3", "ibit4", "kdibl", "gmk", "gma", "eta", "nlim",
              "kv", "taus", "ms", "gp0", "gpt0", "gpt1", "gpt2", "ct0", "ctb0", "ctb1", "ctb2",
              "cvm", "cvd", "vmid", "vw", "lcoil", "afl"]
# the detector's and comparator's lines of model/munco_tx_model.spice
PARAMS = VCO_PARAMS + ["det_tau", "det_v0", "vos", "vthr", "dos"]
SAMPLED = ["ibit0", "ibit1", "ibit2", "ibit3", "ibit4", "vos", "dos"]
TSTOP = 10.2e-6


def flat(p, sample=None):
    """The fit's parameter dict as the deck's m_* values, a sample's values (absolute, not
    deltas) in place of the fit's."""
    q = dict(p)
    for k in range(5):
        q["ibit%d" % k] = p["ibit"][k]
    for k in range(3):
        q["gpt%d" % k] = p["gpt"][k]
        q["ctb%d" % k] = p["ctb"][k]
    q.setdefault("dos", 0.0)
    for name, value in (sample or {}).items():
        if name not in SAMPLED:
            raise spice.RunError("calib: %s is not a sampled parameter" % name)
        q[name] = value
    return q


def params_text(p, sample=None):
    q = flat(p, sample)
    lines = [".param m_%s = %.8g" % (k, q[k]) for k in PARAMS]
    pts = ", ".join("%.6g, %.6g" % (a, f) for a, f in zip(p["det_a"], p["det_f"]))
    lines.append(".func m_fdet(a) = pwl(a, %s)" % pts)
    return "\n".join(lines) + "\n"


def vco_card(name, ibit_scale=None):
    """The .model card of munco_vco with every fitted parameter from its m_* param; the bits'
    currents times ibit_scale (a .param name) when given (model/ith.py's bisection)."""
    vals = []
    for k in VCO_PARAMS:
        if ibit_scale and k.startswith("ibit"):
            vals.append("%s={m_%s*%s}" % (k, k, ibit_scale))
        else:
            vals.append("%s={m_%s}" % (k, k))
    lines, line = [], ".model %s munco_vco vth={vdd/2}" % name
    for v in vals:
        if len(line) + len(v) + 1 > 95:
            lines.append(line)
            line = "+"
        line += " " + v
    lines.append(line)
    return "\n".join(lines) + "\n"


def deck(p, vdd, sample=None):
    """One calibration of munco_tx_model; sample: a dict of SAMPLED values, or None."""
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)),
                           "munco_tx_model.spice")) as f:
        sub = f.read().replace("$ROOT", spice.ROOT)
    return """munco model calibration: munco_tx_model, one parameter set
* ---- Include ----
.param vdd = %g
%s
%s
%s
* ---- Sources ----
vdd vdd 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 0 1n 1n 99n 200n)
vrst rst_n 0 PWL(0 0 500.3n 0 501.3n {vdd})
ven en 0 {vdd}
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 0.9
rvt vts vtune 10k
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
* ---- DUT ----
xtx vdd clk rst_n en t2 t1 t0 vtune amp x done fail code munco_tx_model
* ---- Measure ----
.control
let vh = %g
let t_rst = 500.8n
let t_clk0 = 0.5n
tran 2n %gu 0 2n
meas tran vfm max v(fail)
meas tran vdm max v(done)
let ok = 1
if vdm < vh
  let ok = 0
  echo "done = 0"
end
if ok = 1
  meas tran t_done when v(done)=$&vh rise=1
  let t1 = t_done + 1u
  meas tran amin min v(amp) from=$&t_done to=$&t1
  meas tran amax max v(amp) from=$&t_done to=$&t1
  meas tran cf find v(code) at=$&t1
  let cyc = floor((t_done - t_clk0)/200n) - floor((t_rst - t_clk0)/200n)
  let fl = vfm/vh/2
  echo "done = 1"
  echo "fail = $&fl"
  echo "code = $&cf"
  echo "amin = $&amin"
  echo "amax = $&amax"
  echo "cycles = $&cyc"
end
.endc
.end
""" % (vdd, params_text(p, sample), vco_card("munco_vco_fit"), sub, vdd / 2, TSTOP * 1e6)


def run(folder, name, p, vdd, samples):
    """One deck and one process a sample; returns one dict a sample (done, fail, code, amin,
    amax, cycles) and the seconds of all runs."""
    out, seconds = [], 0.0
    for k, smp in enumerate(samples):
        tag = name if len(samples) == 1 else "%s_%03d" % (name, k)
        figs, sec = spice.run(folder, tag, deck(p, vdd, smp), expect=["done"], osdi=True)
        seconds += sec
        r = {"done": figs["done"]}
        if r["done"] > 0.5:
            for f in ["fail", "code", "amin", "amax", "cycles"]:
                if f not in figs:
                    raise spice.RunError("%s: no figure %s" % (tag, f))
                r[f] = figs[f]
        out.append(r)
    return out, seconds
