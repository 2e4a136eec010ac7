"""munco model fit: measures munco_core, munco_envdet and munco_cmp at one corner through
signoff's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the extracted core once it is
drawn, the detector's and comparator's schematics), and fits the parameters of the envelope
model model/munco_vco.va and of the detector and comparator lines of model/munco_tx_model.spice.

Benches (each a plain ngspice deck written into the run folder, see model/spice.py):
  ac     munco_core on the bench coil, the 100 fF loads and the detector's load (en and rst
         low, as in the hold), through its ports alone (review R17):
         differential admittance Y at the operating point, resonance f0 (Im Y = 0) and net
         conductance G = Re Y(f0); the core's vdd current at each code (tail = i(code) -
         i(code 0)). Sweeps: every trim code at Vtune 0.3..1.5 V (code 0); codes 0..31 at
         trim 3, Vtune 0.9 V.
  amp    the oscillating core, trim 3, Vtune 0.9 V, the same loads: a calibration-like history
         (2.4 us at eight codes above threshold, 2.4 us at four above), then one, two, three
         and six above, each held 400 ns; the tank's cycle peaks against time.
  det    munco_envdet on ideal antiphase sines around the tank's common mode (from amp), one
         instance per amplitude, the FSM's timing (reset for 200 ns, decision at 1.4 us);
         env - rep against time.
  cmp    munco_cmp's trip point at rep's level (from det) against the threshold, by bisection.
Fits (numpy, scipy): Gp and Cd against trim and Vtune; the bits' currents; Gm0 = gmk Ib^gma
from G against tail current near threshold; eta, nlim and the slow state (kv, taus, ms) from
the amplitude at the end of each hold in amp (the model's own equations integrated on the same
code sequence, the best of four starts); the detector's curve and time constant; the
comparator's offset.
"""
import json
import math
import os
import sys

# One thread for numpy's linear algebra, set before numpy loads: a threaded BLAS sums in a
# varying order, and the fits of fit_large then ended in different minima from run to run
# (design note 42); it also keeps a command bench to one core, as its ngspice runs are.
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_v] = "1"

import numpy as np  # noqa: E402
from scipy.integrate import solve_ivp  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

LCOIL = 47e-9
FC = 433.92e6
AFL = 40e-6          # the dead tank's amplitude, its kT/C (specification)
TRIM = 3             # calibrate's trim code and Vtune
VTUNE = 0.9
VTUNES = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
DET_AMPS_MV = [0, 40, 80, 110, 130, 150, 170, 200, 250, 300, 400, 500]
# times of the det bench's readings (ns): rst falls at 200-201 ns, and env - rep, 0 during the
# reset, is thrown to about -0.25 V at the release (tt, A = 0 and 150 mV: -0.26 and -0.25 V at
# 210 ns, this branch), then relaxes towards its final value within about 200 ns; the first
# five readings follow that relaxation, which fit_det models
DET_TIMES_NS = [215, 225, 250, 275, 300, 400, 500, 600, 800, 1000, 1200, 1400]
DET_T_REL = 201e-9   # s, the end of rst's fall
DET_WIN = 11.52e-9   # s, each reading's mean: five carrier periods ending at its time
AMP_HOLD_NS = 400    # each code of the amp bench
ASL = 0.3            # V, the slow state's reference amplitude (model/munco_vco.va: asl)
# starts of fit_large: eta, nlim, kv (1/V), taus (us), ms
START_LARGE = [[1.3, 2.0, 0.3, 3.0, 1.5], [1.5, 2.2, 0.2, 8.0, 1.2], [1.5, 2.0, 0.5, 15.0, 2.0],
               [1.2, 3.0, 0.3, 5.0, 1.0]]


def vthr():
    """The bench threshold, from its one definition (review R15)."""
    path = os.path.join(spice.ROOT, "benches", "vthr.spice")
    with open(path) as f:
        for line in f:
            s = line.strip()
            if s.lower().startswith(".param") and "vthr" in s:
                val = s.split("=", 1)[1].strip()
                mult = {"m": 1e-3, "u": 1e-6}.get(val[-1], 1.0)
                return float(val.rstrip("mu")) * mult
    raise spice.RunError("no .param vthr in " + path)


def core_sources(ibias="6u"):
    return """vdd vdd 0 {vdd}
* the core's supply current, the probe (review R17); the bias hangs on vdd ahead of it
vicore vdd vddc 0
ib vdd ibias %s
* the data source: Vtune through its 10 kOhm source impedance (review R38; datasheet)
vtune vts 0 %g
rvt vts vtune 10k
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
ven en 0 {vdd}
""" % (ibias, VTUNE)


def core_dut():
    """munco_core as the whole transmitter loads it in the hold: the bench coil, the 100 fF
    loads and munco_envdet with en and rst low (its common-mode tap loads the tank)."""
    return """xc tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vddc 0 munco_core
xl tankp tankn munco_coil lcoil=47n
cl1 tankp 0 100f
cl2 tankn 0 100f
xdet tankp tankn 0 0 env rep vdd 0 munco_envdet
"""


def includes(env, cells=True):
    s = ".include %s\n" % env["header"]
    if cells:
        s += ".include %s\n" % env["netlist"]
    s += ".include %s/benches/coil.spice\n" % spice.ROOT
    return s


def set_code_lines(code, vdd):
    return "".join("alter vd%d dc = %g\n" % (b, vdd * ((code >> b) & 1)) for b in range(5))


def set_trim_lines(trim, vdd):
    return "".join("alter vt%d dc = %g\n" % (b, vdd * ((trim >> b) & 1)) for b in range(3))


# ---------------------------------------------------------------------------------------------
# ac: admittance, resonance, tail current
# ---------------------------------------------------------------------------------------------
def ac_deck(env, points):
    """points: list of (tag, code, trim, vtune, ibias_ua); each gives op current and Y(f)."""
    vdd = env["vdd"]
    body = []
    for tag, code, trim, vt, ib in points:
        body.append(set_code_lines(code, vdd) + set_trim_lines(trim, vdd))
        body.append("alter vtune dc = %g\nalter ib dc = %ge-6\n" % (vt, ib))
        body.append("op\nlet it = i(vicore)\necho \"iop_%s = $&it\"\n" % tag)
        body.append("ac lin 401 300e6 560e6\n"
                    "let y = 1/(v(tankp) - v(tankn))\nlet yr = real(y)\nlet yi = imag(y)\n"
                    "wrdata y_%s.txt yr yi\ndestroy all\n" % tag)
    return """munco model fit, ac: munco_core's admittance and vdd current through its ports
* ---- Include ----
%s
* ---- Sources ----
%s
* ---- DUT ----
%s
iinj tankn tankp dc 0 ac 1
* ---- Measure ----
.control
%s
.endc
.end
""" % (includes(env), core_sources(), core_dut(), "".join(body))


def resonance(path):
    d = spice.read_columns(path, 4)
    f, yr, yi = d[:, 0], d[:, 1], d[:, 3]
    s = np.where(np.diff(np.sign(yi)) != 0)[0]
    if len(s) == 0:
        raise spice.RunError("%s: no resonance between %g and %g Hz" % (path, f[0], f[-1]))
    k = s[0]
    w = yi[k] / (yi[k] - yi[k + 1])
    f0 = f[k] + w * (f[k + 1] - f[k])
    g0 = yr[k] + w * (yr[k + 1] - yr[k])
    # slope of Im Y at f0: d(Im Y)/d(omega) = 2 Cd for a parallel tank
    dyi = (yi[k + 1] - yi[k]) / (2 * math.pi * (f[k + 1] - f[k]))
    return f0, g0, dyi / 2


def measure_ac(env, folder):
    points = []
    for trim in range(8):
        for vt in VTUNES:
            points.append(("t%d_v%02d" % (trim, round(vt * 10)), 0, trim, vt, 6.0))
    for code in range(1, 32):
        points.append(("c%02d" % code, code, TRIM, VTUNE, 6.0))
    figs, sec = spice.run(folder, "ac", ac_deck(env, points),
                          expect=["iop_" + p[0] for p in points])
    out = {"trim_vtune": [], "codes": [], "seconds": sec}
    for tag, code, trim, vt, ib in points:
        f0, g0, cd = resonance(os.path.join(folder, "y_%s.txt" % tag))
        row = {"code": code, "trim": trim, "vtune": vt, "f0": f0, "g": g0, "cd_slope": cd,
               "idd": figs["iop_" + tag]}
        (out["codes"] if tag.startswith("c") else out["trim_vtune"]).append(row)
    base = [r for r in out["trim_vtune"] if r["trim"] == TRIM and r["vtune"] == VTUNE][0]
    out["idd0"] = base["idd"]
    out["g0"] = base["g"]
    for r in out["codes"]:
        r["itail"] = r["idd"] - base["idd"]
    return out


# ---------------------------------------------------------------------------------------------
# amp: the oscillating core stepped through codes
# ---------------------------------------------------------------------------------------------
def amp_codes(c_th):
    """Codes of the amp bench: a history like a calibration's, 2.4 us at eight above
    threshold (as its first trial, at code 16) and 2.4 us at four above (the slow state moves:
    see fit_large), then one, two, three and six above (the range that a calibration ends in),
    each for one hold."""
    cs = [c_th + 8] * 6 + [c_th + 4] * 6 + [c_th + 1, c_th + 2, c_th + 3, c_th + 6]
    return [min(max(c, 1), 31) for c in cs]


# The amp bench steps at most 63.4 ps (31.7 ps before, calibrate's old step): at tt (this
# branch) every hold's amplitude came within 0.11% of 31.7 ps's (the fit reads the mean cycle
# peak of the last 30 ns of each hold), in 50 s of CPU against 85 s.
def amp_deck(env, codes):
    vdd = env["vdd"]
    t = 100e-9
    pwl = {b: ["0 0"] for b in range(5)}
    for c in codes:
        for b in range(5):
            pwl[b].append("%.4gn %g %.4gn %g" % (t * 1e9, pwl_last(pwl[b]), t * 1e9 + 0.5,
                                                  vdd * ((c >> b) & 1)))
        t += AMP_HOLD_NS * 1e-9
    tstop = t
    src = core_sources().replace("vd4 d4 0 0\nvd3 d3 0 0\nvd2 d2 0 0\nvd1 d1 0 0\nvd0 d0 0 0\n",
                                 "".join("vd%d d%d 0 PWL(%s)\n" % (b, b, " ".join(pwl[b]))
                                         for b in range(4, -1, -1)))
    return """munco model fit, amp: the oscillating core stepped through the codes %s
* trim 3, Vtune 0.9 V, the 6 uA bias; code 0 until 100 ns (the dead core's vdd current), then
* each code for %d ns; a 1 ns differential kick of 0.2 pC at 100 ns starts the tank near 70 mV.
* ---- Include ----
%s
* ---- Sources ----
%s
ikick tankn tankp PULSE(0 0.2m 100n 0.1n 0.1n 0.9n 1)
* ---- DUT ----
%s
* ---- Measure ----
.control
save v(tankp) v(tankn) i(vicore)
tran 63.4p %.6gn 0 63.4p
let vd = v(tankp) - v(tankn)
let vc = (v(tankp) + v(tankn))/2
let idd = i(vicore)
wrdata amp.txt vd vc idd
meas tran i0 avg idd from=40n to=95n
echo "idd0 = $&i0"
.endc
.end
""" % (" ".join(map(str, codes)), AMP_HOLD_NS, includes(env), src, core_dut(), tstop * 1e9)


def pwl_last(items):
    return float(items[-1].split()[-1])


def cycle_peaks(t, v):
    """Peak of v in each carrier period: local maxima of v above zero."""
    k = np.where((v[1:-1] > v[:-2]) & (v[1:-1] >= v[2:]) & (v[1:-1] > 0))[0] + 1
    return t[k], v[k]


def measure_amp(env, folder, codes):
    figs, sec = spice.run(folder, "amp", amp_deck(env, codes), expect=["idd0"])
    d = spice.read_columns(os.path.join(folder, "amp.txt"), 6)
    t, vd, vc, idd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    tp, pk = cycle_peaks(t, vd)
    steps = []
    t0 = 100e-9
    for c in codes:
        t1 = t0 + AMP_HOLD_NS * 1e-9
        win = (tp > t1 - 30e-9) & (tp <= t1)
        iw = (t > t1 - 60e-9) & (t <= t1)
        if win.sum() < 5:
            raise spice.RunError("amp: too few cycle peaks at code %d" % c)
        steps.append({"code": c, "t_end": t1, "amp": float(pk[win].mean()),
                      "itail": float(idd[iw].mean() - figs["idd0"]),
                      "cm": float(vc[iw].mean())})
        t0 = t1
    return {"codes": codes, "t_peak": tp.tolist(), "peak": pk.tolist(), "steps": steps,
            "seconds": sec}


# ---------------------------------------------------------------------------------------------
# det: the detector's curve and its settling
# ---------------------------------------------------------------------------------------------
# The det bench steps at most 200 ps (50 ps before), as model/mismatch.py's detector decks: at
# tt (this branch) the readings at 1.4 us moved by at most 3 uV and those of the release's
# relaxation (215-300 ns) by at most 0.4 mV, in 8.7 s of CPU against 30 s.
def det_deck(env, vcmt):
    inst = []
    for k, a in enumerate(DET_AMPS_MV):
        inst.append("vp%d p%d 0 SIN(%g %g 433.92meg 0 0 0)\n"
                    "vn%d n%d 0 SIN(%g %g 433.92meg 0 0 180)\n"
                    "x%d p%d n%d rst en e%d r%d vdd 0 munco_envdet\n"
                    % (k, k, vcmt, a / 2000, k, k, vcmt, a / 2000, k, k, k, k, k))
    meas = []
    for k in range(len(DET_AMPS_MV)):
        meas.append("let dd = v(e%d) - v(r%d)\n" % (k, k))
        for tn in DET_TIMES_NS:
            meas.append("meas tran m avg dd from=%gn to=%gn\necho \"det_%d_%d = $&m\"\n"
                        % (tn - DET_WIN * 1e9, tn, k, tn))
    meas.append("meas tran rr avg v(r5) from=1388.48n to=1400n\necho \"rep_a150 = $&rr\"\n")
    return """munco model fit, det: munco_envdet's env - rep against amplitude and time
* Ideal antiphase sines at 433.92 MHz around vcmt = %g V (the oscillating core's common mode,
* from the amp bench), one instance per amplitude %s mV; rst high for the first 200 ns (the
* operating point is taken with it high), as the FSM's cycle 0. env - rep is the mean over
* five carrier periods ending at each time.
* ---- Include ----
.include %s
.include %s
* ---- Sources ----
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 PWL(0 {vdd} 200n {vdd} 201n 0)
* ---- DUT ----
%s
* ---- Measure ----
.control
tran 0.05n 1400n 0 0.2n
%s
.endc
.end
""" % (vcmt, " ".join(map(str, DET_AMPS_MV)), env["header"], env["netlist"], "".join(inst),
       "".join(meas))


def measure_det(env, folder, vcmt):
    names = ["det_%d_%d" % (k, tn) for k in range(len(DET_AMPS_MV)) for tn in DET_TIMES_NS]
    figs, sec = spice.run(folder, "det", det_deck(env, vcmt), expect=names + ["rep_a150"])
    table = np.array([[figs["det_%d_%d" % (k, tn)] for tn in DET_TIMES_NS]
                      for k in range(len(DET_AMPS_MV))])
    return {"amps_mv": DET_AMPS_MV, "times_ns": DET_TIMES_NS, "env_rep": table.tolist(),
            "rep_a150": figs["rep_a150"], "vcmt": vcmt, "seconds": sec}


# ---------------------------------------------------------------------------------------------
# cmp: the comparator's trip point at rep's level
# ---------------------------------------------------------------------------------------------
def cmp_deck(env, vcm, th):
    return """munco model fit, cmp: munco_cmp's trip point against the threshold, by bisection
* inn = thn = vcm, thp = vcm + vthr, inp = vcm + vd; one decision a run on a 200 ns clock
* pulse, as the FSM gives it; ten halvings of vd in vthr +- 40 mV.
* ---- Include ----
.include %s
.include %s
* ---- Sources ----
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 200n 400n)
vp inp 0 dc %g
vn inn 0 %g
vtp thp 0 %g
vtn thn 0 %g
* ---- DUT ----
xc inp inn thp thn clk en q vdd 0 munco_cmp
* ---- Measure ----
.control
let lo = %g
let hi = %g
let vh = %g
let ok = 1
let k = 0
while k < 12
  if k = 0
    let vd = lo
  end
  if k = 1
    let vd = hi
  end
  if k > 1
    let vd = (lo + hi)/2
  end
  let vin = %g + vd
  alter vp dc = $&vin
  tran 0.1n 200n
  meas tran qq find v(q) at=200n
  if k = 0
    if qq > vh
      let ok = 0
    end
  end
  if k = 1
    if qq < vh
      let ok = 0
    end
  end
  if k > 1
    if qq > vh
      let hi = vd
    else
      let lo = vd
    end
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi)/2
if ok = 1
  echo "cmp_trip = $&trip"
else
  echo "cmp: the ends of the bisection gave the wrong decisions"
end
.endc
.end
""" % (env["header"], env["netlist"], vcm + th, vcm, vcm + th, vcm, th - 0.04, th + 0.04,
       env["vdd"] / 2, vcm)


def measure_cmp(env, folder, vcm):
    th = vthr()
    figs, sec = spice.run(folder, "cmp", cmp_deck(env, vcm, th), expect=["cmp_trip"])
    return {"vcm": vcm, "trip": figs["cmp_trip"], "offset": figs["cmp_trip"] - th,
            "seconds": sec}


# ---------------------------------------------------------------------------------------------
# fits
# ---------------------------------------------------------------------------------------------
def bits(code):
    return np.array([(code >> b) & 1 for b in range(5)], dtype=float)


def ib_model(p, code):
    b = bits(code)
    return float(np.dot(b, p["ibit"]) * (1 + p["kdibl"] * code))


def gm0_model(p, ib):
    return p["gmk"] * (max(ib, 1e-12) / 1e-6) ** p["gma"]


def gp_model(p, trim):
    return p["gp0"] + float(np.dot(bits(trim)[:3], p["gpt"]))


def cd_model(p, trim, vtune):
    return (p["ct0"] + float(np.dot(bits(trim)[:3], p["ctb"])) + p["cvm"]
            + p["cvd"] * math.tanh((vtune - p["vmid"]) / p["vw"]))


def gm_large(p, a, ib):
    """The pairs' Gm at amplitude a (describing function with the current limit)."""
    gm0 = gm0_model(p, ib)
    x = a * gm0 / (p["eta"] * 4 / math.pi * max(ib, 1e-12))
    return gm0 / (1 + x ** p["nlim"]) ** (1 / p["nlim"])


def a_steady(p, ib, trim=TRIM, sl=None):
    """The model's steady amplitude (dE/dt = 0, the floor left out): Gm(A) = Gp (1 + kv sl),
    with the slow state held at sl, or settled (sl = A) when sl is None."""
    gm0 = gm0_model(p, ib)
    n = p["nlim"]
    a = 0.0
    for _ in range(200 if sl is None else 1):
        gp = gp_model(p, trim) * (1 + p["kv"] * (a if sl is None else sl))
        if gm0 <= gp:
            return 0.0
        a_new = p["eta"] * 4 / math.pi * ib / gm0 * ((gm0 / gp) ** n - 1) ** (1 / n)
        if abs(a_new - a) < 1e-7:
            return a_new
        a = 0.5 * (a + a_new) if sl is None else a_new
    return a


def threshold_code(p, trim=TRIM):
    """Lowest code whose small-signal Gm0 exceeds the tank's loss (the model's)."""
    for c in range(32):
        if gm0_model(p, ib_model(p, c)) > gp_model(p, trim):
            return c
    return 32


def ith_model(p, trim=TRIM):
    """Tail current at which Gm0 = Gp (closed form of the model's threshold)."""
    return 1e-6 * (gp_model(p, trim) / p["gmk"]) ** (1 / p["gma"])


def fit_tank(ac):
    rows = ac["trim_vtune"]
    trims = np.array([r["trim"] for r in rows])
    vts = np.array([r["vtune"] for r in rows])
    f0 = np.array([r["f0"] for r in rows])
    g = np.array([r["g"] for r in rows])
    cd = 1 / ((2 * math.pi * f0) ** 2 * LCOIL)
    sel = np.isclose(vts, VTUNE)
    # loss against trim at Vtune 0.9 V
    A = np.column_stack([np.ones(sel.sum())] + [((trims[sel] >> b) & 1) for b in range(3)])
    gsol = np.linalg.lstsq(A, g[sel], rcond=None)[0]

    def cmodel(x):
        # x in pF and V: ct0, the three trim bits, the varactors' half step, its middle, width
        ct0, c0, c1, c2, cvd, vmid, vw = x
        return 1e-12 * (ct0 + c0 * (trims & 1) + c1 * ((trims >> 1) & 1)
                        + c2 * ((trims >> 2) & 1) + cvd * np.tanh((vts - vmid) / vw))

    def res(x):
        return (cmodel(x) - cd) / cd
    # the step's sign from the data: the capacitance rises with Vtune since the varactors' gates
    # went on vtune (review R41), where it fell with the channel on vtune
    sgn = 1.0 if np.corrcoef(vts, cd)[0, 1] >= 0 else -1.0
    x0 = [cd.mean() * 1e12, 0.1, 0.2, 0.4, sgn * (cd.max() - cd.min()) * 1e12 / 4, 0.9, 0.4]
    sol = least_squares(res, x0, bounds=([0, -1, -1, -2, -2, 0.0, 0.05],
                                         [10, 1, 2, 4, 2, 2.0, 2.0]))
    ct0, c0, c1, c2, cvd, vmid, vw = sol.x
    fmod = 1 / (2 * math.pi * np.sqrt(LCOIL * cmodel(sol.x)))
    return {"gp0": gsol[0], "gpt": gsol[1:].tolist(), "ct0": ct0 * 1e-12,
            "ctb": [c0 * 1e-12, c1 * 1e-12, c2 * 1e-12], "cvm": 0.0, "cvd": cvd * 1e-12,
            "vmid": vmid, "vw": vw,
            "carrier_err_mhz": float(np.max(np.abs(fmod - f0)) / 1e6)}


def fit_dac(ac):
    codes = np.array([r["code"] for r in ac["codes"]])
    it = np.array([r["itail"] for r in ac["codes"]])

    def res(x):
        ib = np.array([np.dot(bits(c), x[:5]) * (1 + x[5] * c) for c in codes])
        return (ib - it) / 1e-6
    x0 = [6e-6, 12e-6, 24e-6, 48e-6, 96e-6, 0.0]
    sol = least_squares(res, x0)
    return {"ibit": sol.x[:5].tolist(), "kdibl": sol.x[5],
            "dac_fit_err_ua": float(np.max(np.abs(res(sol.x))))}


def fit_gm(ac, p):
    """Gm0 against tail current near threshold: G(code) = Gp - Gm0(Ib(code)), at trim 3."""
    gp = ac["g0"]
    rows = ac["codes"]
    gm = np.array([gp - r["g"] for r in rows])
    ib = np.array([r["itail"] for r in rows])
    c_cross = next((r["code"] for r in rows if r["g"] < 0), None)
    if c_cross is None:
        raise spice.RunError("ac: the net conductance never crosses zero up to code 31")
    sel = np.array([(c_cross - 4 <= r["code"] <= c_cross + 3) and r["itail"] > 0 for r in rows])
    k = np.polyfit(np.log(ib[sel] / 1e-6), np.log(gm[sel]), 1)
    return {"gma": float(k[0]), "gmk": float(math.exp(k[1])), "c_cross": c_cross,
            "gm_fit_err_pct": float(np.max(np.abs(
                np.exp(np.polyval(k, np.log(ib[sel] / 1e-6))) / gm[sel] - 1)) * 100)}


def simulate_envelope(p, codes, t_hold, a0, t_start=100e-9, trim=TRIM):
    """The model's equations on the amp bench's code sequence: E = A^2 and the slow state sl,
    dE/dt = (E (Gm(A) - Gs) + Gs afl^2) / Cd,  Gs = Gp (1 + kv sl),
    dsl/dt = (asl (A/asl)^ms - sl) / taus;
    returns the model's amplitude at the end of each hold."""
    gp = gp_model(p, trim)
    cd = cd_model(p, trim, VTUNE)
    y = [a0 ** 2, 0.0]
    ends = []
    for c in codes:
        ib = ib_model(p, c)

        def f(t, y):
            a = math.sqrt(max(y[0], 1e-18))
            g = gp * (1 + p["kv"] * y[1])
            return [(y[0] * (gm_large(p, a, ib) - g) + g * AFL ** 2) / cd,
                    (ASL * (a / ASL) ** p["ms"] - y[1]) / p["taus"]]
        sol = solve_ivp(f, (0, t_hold), y, method="LSODA", rtol=1e-6, atol=[1e-12, 1e-7])
        y = [sol.y[0, -1], sol.y[1, -1]]
        ends.append(math.sqrt(max(y[0], 0)))
    return np.array(ends)


def fit_large(amp, p):
    """eta, nlim and the slow state (kv, taus) from the amp bench: the model's amplitude at the
    end of each 400 ns hold against the core's (mean of its cycle peaks over the last 30 ns).
    The core also settles with a fast overshoot after each code step (the tail node, not
    modelled); 400 ns lets it die out. The slow state: in the first 4.8 us at one code the
    core's amplitude falls by several per cent with a time constant of microseconds (at tt,
    305 mV to 281 mV over 10 us at code 12); the varactors' gate bias behind its poly resistor
    is the slowest node of the tank. The model takes it as sl, which follows A with taus and
    raises the loss to Gp (1 + kv sl) (this fitted closer, at the codes near threshold, than
    lowering eta: tt, 3.2% against 5.8% at worst); a dead tank's threshold is Gm0 = Gp."""
    steps = amp["steps"]
    codes = amp["codes"]
    meas = np.array([s["amp"] for s in steps])
    tp = np.array(amp["t_peak"])
    pk = np.array(amp["peak"])
    a0 = float(pk[tp > 101.5e-9][:3].mean())

    def res(x):
        q = dict(p, eta=x[0], nlim=x[1], kv=x[2], taus=x[3] * 1e-6, ms=x[4])
        return (simulate_envelope(q, codes, AMP_HOLD_NS * 1e-9, a0) - meas) / meas
    # several starts, the best kept: the slow state's three parameters are weakly determined by
    # one history, and a single start ended in different local minima (design note 42)
    sol = None
    for x0 in START_LARGE:
        s = least_squares(res, x0, bounds=([0.3, 1.0, 0.0, 0.3, 1.0], [3.0, 12.0, 5.0, 30.0, 4.0]),
                          xtol=1e-10, ftol=1e-10)
        if sol is None or s.cost < sol.cost:
            sol = s
    q = dict(p, eta=float(sol.x[0]), nlim=float(sol.x[1]), kv=float(sol.x[2]),
             taus=float(sol.x[3]) * 1e-6, ms=float(sol.x[4]))
    model = simulate_envelope(q, codes, AMP_HOLD_NS * 1e-9, a0)
    steady = [{"code": s["code"], "amp_tran": s["amp"], "amp_model": float(m)}
              for s, m in zip(steps, model)]
    return {"eta": q["eta"], "nlim": q["nlim"], "kv": q["kv"], "taus": q["taus"], "ms": q["ms"],
            "steady": steady, "steady_err_pct": float(np.max(np.abs(res(sol.x)))) * 100}


def fit_det(det):
    """env - rep at the decision (1.4 us) against amplitude, and its relaxation after the
    reset's release at DET_T_REL: v(t) = f(A) + (v0 - f(A)) exp(-(t - DET_T_REL)/tau), each
    reading the mean of v over the DET_WIN before its time. v0 is where the release throws env
    - rep (about -0.25 V, see DET_TIMES_NS); the model holds x at v0 while det_rst is high and
    lets it relax from there after the release (model/munco_tx_model.spice). With the first
    reading at 300 ns, v0 had ended at its old bound of -0.2 V at every corner."""
    amps = np.array(det["amps_mv"]) / 1e3
    tab = np.array(det["env_rep"])
    times = np.array(det["times_ns"]) * 1e-9
    final = tab[:, -1]

    def res(x):
        tau, v0 = x
        # the mean of the exponential over [t - DET_WIN, t]
        g = (np.exp(-(times - DET_T_REL) / tau) * tau / DET_WIN
             * (np.exp(DET_WIN / tau) - 1))
        r = []
        for k in range(len(amps)):
            if amps[k] < 0.1:
                continue
            m = final[k] + (v0 - final[k]) * g
            r.extend((m - tab[k]) / 1e-3)
        return np.array(r)
    sol = least_squares(res, [50e-9, -0.2], bounds=([2e-9, -1.0], [2e-6, 1.0]))
    return {"det_a": amps.tolist(), "det_f": final.tolist(), "det_tau": float(sol.x[0]),
            "det_v0": float(sol.x[1]), "det_fit_rms_mv": float(np.sqrt(np.mean(
                res(sol.x) ** 2)))}


def fit_corner(folder):
    """Every bench and fit at signoff's corner; returns the parameter set and the data."""
    env = spice.signoff_env()
    os.makedirs(folder, exist_ok=True)
    ac = measure_ac(env, folder)
    p = {"vdd": env["vdd"], "vth": env["vdd"] / 2, "lcoil": LCOIL, "afl": AFL}
    p.update(fit_tank(ac))
    p.update(fit_dac(ac))
    p.update(fit_gm(ac, p))
    p["eta"], p["nlim"], p["kv"], p["taus"], p["ms"] = 1.0, 2.0, 0.0, 3e-6, 1.0
    c_th = threshold_code(p)
    amp = measure_amp(env, folder, amp_codes(c_th))
    p.update(fit_large(amp, p))
    vcmt = float(np.mean([s["cm"] for s in amp["steps"]]))
    det = measure_det(env, folder, vcmt)
    p.update(fit_det(det))
    cmpm = measure_cmp(env, folder, det["rep_a150"])
    p["vos"] = cmpm["offset"]
    p["vthr"] = vthr()
    data = {"ac": ac, "amp": amp, "det": det, "cmp": cmpm, "corner": env["corner"]}
    with open(os.path.join(folder, "fit.json"), "w") as f:
        json.dump({"params": p, "data": data}, f, indent=1)
    return p, data, env


def main():
    env = spice.signoff_env()
    folder = os.path.join(env["dir"], "fit")
    p, data, env = fit_corner(folder)
    print("gp_us = %.4g" % (p["gp0"] * 1e6))
    print("gmk_us = %.4g" % (p["gmk"] * 1e6))
    print("gma = %.4g" % p["gma"])
    print("eta = %.4g" % p["eta"])
    print("nlim = %.4g" % p["nlim"])
    print("kv = %.4g" % p["kv"])
    print("taus_us = %.4g" % (p["taus"] * 1e6))
    print("ms = %.4g" % p["ms"])
    print("steady_err_pct = %.4g" % p["steady_err_pct"])
    print("det_fit_rms_mv = %.4g" % p["det_fit_rms_mv"])
    print("carrier_err_mhz = %.4g" % p["carrier_err_mhz"])
    print("dac_fit_err_ua = %.4g" % p["dac_fit_err_ua"])
    print("gm_fit_err_pct = %.4g" % p["gm_fit_err_pct"])
    print("c_th = %d" % threshold_code(p))
    print("ith_model_ua = %.4g" % (ith_model(p) * 1e6))
    print("det_tau_ns = %.4g" % (p["det_tau"] * 1e9))
    print("det_v0_mv = %.4g" % (p["det_v0"] * 1e3))
    print("vos_mv = %.4g" % (p["vos"] * 1e3))
    for k, s in enumerate(p["steady"]):
        print("amp_%02d_c%02d_tran_mv = %.4g" % (k, s["code"], s["amp_tran"] * 1e3))
        print("amp_%02d_c%02d_model_mv = %.4g" % (k, s["code"], s["amp_model"] * 1e3))


if __name__ == "__main__":
    try:
        main()
    except spice.RunError as e:
        print("model fit: %s" % e)
        sys.exit(1)
