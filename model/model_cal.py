"""Bench model_cal (review R11 through R16): the model against the transistors at one corner,
in one run. The transistor calibrate deck (benches/calibrate.sp, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: the extracted munco_core, the detector's and comparator's schematics) and
the model's calibration (model/calib.py, fitted here by model/fit.py at this corner, nominal:
no mismatch) run in the same command, so the comparison never reads another bench's result.
Figures:
  code_tran, code_model   final codes (calibrate's final_code; the model's code at done + 1 us)
  code_diff               code_model - code_tran (own row: 0)
  amp_tran_mv, amp_model_mv  least amplitude over the 1 us after done (calibrate's amp_min_mv;
                          the model's least envelope there)
  amp_error_pct           100 (amp_model - amp_tran) / amp_tran (own row: within 10%)
  cycles_tran, cycles_model, fit figures, and each part's time.
"""
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib  # noqa: E402
import fit  # noqa: E402
import spice  # noqa: E402


def calibrate_deck(env, folder):
    """benches/calibrate.sp as signoff would run it: the header and netlist in place of the
    deck's own cell file, munco_tx (not a cell) with $ROOT filled in."""
    with open(os.path.join(spice.ROOT, "analog", "munco_tx.spice")) as f:
        tx = f.read().replace("$ROOT", spice.ROOT)
    with open(os.path.join(folder, "munco_tx.spice"), "w") as f:
        f.write(tx)
    out = []
    with open(os.path.join(spice.ROOT, "benches", "calibrate.sp")) as f:
        lines = f.read().splitlines()
    dropped = 0
    for k, line in enumerate(lines):
        s = line.strip()
        if s.startswith(".include") and s.endswith("/analog/munco_core.spice"):
            dropped += 1
            continue
        if s.startswith(".include") and s.endswith("/analog/munco_tx.spice"):
            line = ".include %s" % os.path.join(folder, "munco_tx.spice")
        out.append(line.replace("$ROOT", spice.ROOT))
        if k == 0:
            out.append(".include %s" % env["header"])
            out.append(".include %s" % env["netlist"])
    if dropped != 1:
        raise spice.RunError("calibrate.sp: expected one include of analog/munco_core.spice")
    return "\n".join(out) + "\n"


def main():
    env = spice.signoff_env()
    top = env["dir"]
    t0 = time.time()
    tran_dir = os.path.join(top, "calibrate")
    os.makedirs(tran_dir, exist_ok=True)
    tr, tsec = spice.run(tran_dir, "calibrate", calibrate_deck(env, tran_dir),
                         expect=["final_code", "amp_min_mv", "cycles"])
    p, data, _ = fit.fit_corner(os.path.join(top, "fit"))
    t1 = time.time()
    res, msec = calib.run(os.path.join(top, "model"), "model_cal", p, env["vdd"], [{}])
    r = res[0]
    if r["done"] < 0.5 or r.get("fail", 1) > 0.5:
        raise spice.RunError("the model's calibration did not finish (done %g, fail %s)"
                             % (r["done"], r.get("fail")))
    print("code_tran = %d" % tr["final_code"])
    print("code_model = %d" % r["code"])
    print("code_diff = %d" % (r["code"] - tr["final_code"]))
    print("amp_tran_mv = %.4g" % tr["amp_min_mv"])
    print("amp_model_mv = %.4g" % (r["amin"] * 1e3))
    print("amp_error_pct = %.4g" % (100 * (r["amin"] * 1e3 - tr["amp_min_mv"])
                                    / tr["amp_min_mv"]))
    print("cycles_tran = %d" % tr["cycles"])
    print("cycles_model = %d" % r["cycles"])
    print("c_th_model = %d" % fit.threshold_code(p))
    print("steady_err_pct = %.4g" % p["steady_err_pct"])
    print("tran_s = %.1f" % tsec)
    print("fit_s = %.1f" % (t1 - t0 - tsec))
    print("model_s = %.2f" % msec)


if __name__ == "__main__":
    try:
        main()
    except spice.RunError as e:
        print("model_cal: %s" % e)
        sys.exit(1)
