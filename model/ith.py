"""Bench model: the envelope model fitted at one corner (model/fit.py) and its oscillation-
threshold current against the transistors' (the specification's ith_error row).

Transistors: munco_core through its ports alone (review R17), on the bench coil, the 100 fF
loads and the detector's load, trim 3, Vtune 0.9 V, the code held at ITH_CODE; the DAC's
reference ibias is bisected. Each run starts at the balanced operating point, a 1 ns kick of
0.01 pC puts about 3 mV on the tank at 20 ns, and the tank oscillates when the greatest
|v(tankp) - v(tankn)| over 260-300 ns exceeds that over 60-100 ns. Both ends are checked
(0.4 and 2.5 times the model's estimate must decay and grow), then ten halvings of the
interval on a log scale leave ibias within 0.2%. The threshold current
is the delivered tail current there: the core's vdd current at ITH_CODE less that at code 0,
same ibias (review R17), each from an operating point.
Model: the same bisection on the model (model/munco_vco.va in ngspice), its bits' currents
scaled together as ibias scales them. en rises at 1 ns on a dead tank (A = afl, 40 uV); the
model oscillates when its amplitude at 5 us exceeds 20 afl (below threshold the noise term holds
A at afl sqrt(Gp/(Gp - Gm0)), which passes 20 afl only within 0.25% of threshold; 1% above,
A grows 33-fold in 5 us). Its threshold is the model's tail current at the middle of the last
interval, as the transistors' is (and, as a check, the closed form Gm0(Ith) = Gp). The model's
parameters and card come from model/calib.py, the same lines as the model's calibration.
Figures: ith_error_pct = 100 |Ith_model - Ith_tran| / Ith_tran; ith_tran_ua, ith_model_ua,
ith_closed_ua, ibias_th_ua, and the fit's figures (model/fit.py).
"""
import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402

ITH_CODE = 8
HALVINGS = 12


# The transistor runs step at most 63.4 ps (31.7 ps before): at tt (this branch) ibias_th_ua and
# ith_tran_ua came out the same to six digits, 5.32363 and 47.1345 uA, in 26.5 s of CPU
# against 42.7 s.
def tran_deck(env, lo, hi):
    vdd = env["vdd"]
    return """munco model, ith: oscillation threshold of munco_core by bisection on ibias, code %d
* ---- Include ----
%s
* ---- Sources ----
%s
ikick tankn tankp PULSE(0 10u 20n 0.1n 0.1n 0.9n 1)
* ---- DUT ----
%s
* ---- Measure ----
.control
%s
let lo = %g
let hi = %g
let ok = 1
let ib = 0
let grows = 0
let k = 0
while k < %d
  if k = 0
    let ib = lo
  end
  if k = 1
    let ib = hi
  end
  if k > 1
    let ib = sqrt(lo*hi)
  end
  alter ib dc = $&ib
  save v(tankp) v(tankn) i(vicore)
  tran 63.4p 300n 0 63.4p
  let vd = abs(v(tankp) - v(tankn))
  meas tran a1 max vd from=60n to=100n
  meas tran a2 max vd from=260n to=300n
  let grows = a2 gt a1
  if k = 0
    if grows
      let ok = 0
    end
  end
  if k = 1
    if grows = 0
      let ok = 0
    end
  end
  if k > 1
    if grows
      let hi = ib
    else
      let lo = ib
    end
  end
  destroy all
  let k = k + 1
end
let ib = sqrt(lo*hi)
let i8 = 0
let i0 = 0
if ok = 1
  alter ib dc = $&ib
  op
  let i8 = i(vicore)
  %s
  op
  let i0 = i(vicore)
  let ith = i8 - i0
  let ibu = ib*1e6
  let ithu = ith*1e6
  echo "ibias_th_ua = $&ibu"
  echo "ith_tran_ua = $&ithu"
else
  echo "ith: the bisection's ends did not bracket the threshold"
end
.endc
.end
""" % (ITH_CODE, fit.includes(env), fit.core_sources(), fit.core_dut(),
       fit.set_code_lines(ITH_CODE, vdd), lo, hi, HALVINGS, fit.set_code_lines(0, vdd))


def model_deck(p, lo, hi):
    """The model's threshold by bisection on sc, which scales every bit's current (lo, hi: the
    ends of sc); the parameters and the card from model/calib.py, as in the model's
    calibration. The threshold is the tail current at the middle of the last interval: the
    last run's ib (the model's own tail current) times the middle's sc over that run's sc."""
    vdd = p["vdd"]
    bits = [(ITH_CODE >> b) & 1 for b in range(5)]
    return """munco model, ith: the model's oscillation threshold by bisection on its tail current
* ---- Include ----
.param vdd = %g
.param sc = 1
%s%s
* ---- Sources ----
vd4 d4 0 %g
vd3 d3 0 %g
vd2 d2 0 %g
vd1 d1 0 %g
vd0 d0 0 %g
ven en 0 PWL(0 0 1n 0 2n %g)
vt2 t2 0 0
vt1 t1 0 %g
vt0 t0 0 %g
vtune vtune 0 %g
* ---- DUT ----
NVCO d4 d3 d2 d1 d0 en t2 t1 t0 vtune amp fc ib vco
* ---- Measure ----
.control
let lo = %g
let hi = %g
let ok = 1
let ibl = 0
let sl = 1
let k = 0
while k < %d
  if k = 0
    let s = lo
  end
  if k = 1
    let s = hi
  end
  if k > 1
    let s = sqrt(lo*hi)
  end
  let grows = 0
  alterparam sc = $&s
  reset
  tran 2n 5u
  meas tran a2 find v(amp) at=5u
  meas tran ibt find v(ib) at=5u
  let grows = a2 gt 20*%g
  if k = 0
    if grows
      let ok = 0
    end
  end
  if k = 1
    if grows = 0
      let ok = 0
    end
  end
  if k > 1
    if grows
      let hi = s
    else
      let lo = s
    end
  end
  let ibl = ibt
  let sl = s
  destroy all
  let k = k + 1
end
if ok = 1
  let ithm = ibl*sqrt(lo*hi)/sl
  echo "ith_model_ua = $&ithm"
else
  echo "ith: the model's bisection ends did not bracket its threshold"
end
.endc
.end
""" % ((vdd, calib.params_text(p), calib.vco_card("vco", ibit_scale="sc"))
       + tuple(vdd * b for b in reversed(bits)) + (vdd, vdd, vdd, fit.VTUNE, lo, hi, HALVINGS,
                                                    p["afl"]))


def main():
    env = spice.signoff_env()
    top = env["dir"]
    t0 = time.time()
    p, data, _ = fit.fit_corner(os.path.join(top, "fit"))
    t1 = time.time()
    closed = fit.ith_model(p)
    ib_est = 6e-6 * closed / fit.ib_model(p, ITH_CODE)
    tr, tsec = spice.run(os.path.join(top, "ith"), "ith_tran",
                         tran_deck(env, 0.4 * ib_est, 2.5 * ib_est),
                         expect=["ith_tran_ua", "ibias_th_ua"])
    md, msec = spice.run(os.path.join(top, "ith"), "ith_model", model_deck(p, 0.4 * closed / fit.ib_model(p, ITH_CODE), 2.5 * closed / fit.ib_model(p, ITH_CODE)),
                         expect=["ith_model_ua"], osdi=True)
    err = 100 * abs(md["ith_model_ua"] - tr["ith_tran_ua"]) / tr["ith_tran_ua"]
    print("ith_error_pct = %.4g" % err)
    print("ith_tran_ua = %.4g" % tr["ith_tran_ua"])
    print("ith_model_ua = %.4g" % md["ith_model_ua"])
    print("ith_closed_ua = %.4g" % (closed * 1e6))
    print("ibias_th_ua = %.4g" % tr["ibias_th_ua"])
    print("c_th_model = %d" % fit.threshold_code(p))
    print("gp_trim3_us = %.4g" % (fit.gp_model(p, fit.TRIM) * 1e6))
    print("gma = %.4g" % p["gma"])
    print("eta = %.4g" % p["eta"])
    print("nlim = %.4g" % p["nlim"])
    print("kv = %.4g" % p["kv"])
    print("taus_us = %.4g" % (p["taus"] * 1e6))
    print("steady_err_pct = %.4g" % p["steady_err_pct"])
    print("carrier_err_mhz = %.4g" % p["carrier_err_mhz"])
    print("dac_fit_err_ua = %.4g" % p["dac_fit_err_ua"])
    print("det_fit_rms_mv = %.4g" % p["det_fit_rms_mv"])
    print("det_tau_ns = %.4g" % (p["det_tau"] * 1e9))
    print("det_v0_mv = %.4g" % (p["det_v0"] * 1e3))
    print("vos_mv = %.4g" % (p["vos"] * 1e3))
    for k, s in enumerate(p["steady"]):
        print("amp_%02d_c%02d_tran_mv = %.4g" % (k, s["code"], s["amp_tran"] * 1e3))
        print("amp_%02d_c%02d_model_mv = %.4g" % (k, s["code"], s["amp_model"] * 1e3))
    print("fit_s = %.1f" % (t1 - t0))
    print("ith_tran_s = %.1f" % tsec)
    print("ith_model_s = %.2f" % msec)


if __name__ == "__main__":
    try:
        main()
    except spice.RunError as e:
        print("model: %s" % e)
        sys.exit(1)
