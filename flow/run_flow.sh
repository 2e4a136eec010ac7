#!/usr/bin/env bash
# munco_cal through the OpenROAD flow (ORFS under $FLOW_HOME, flow/config.mk), then the FSM's
# Icarus bench (tests/logic/tb_munco_cal.sv) on the flow's final netlist (review R19).
#
# Run folder: $SIGNOFF_DIR/flow under signoff, build/flow otherwise; ORFS's work folders
# (WORK_HOME) and the run-time copy of its DRC deck go there, nothing into the tree or under
# $FLOW_HOME. Steps: synth floorplan place cts route finish (ORFS), drc (KLayout, ORFS's
# sky130hd deck with its front-end rules on, one thread). ORFS's lvs fails as installed and is
# not run. Prints "name = number" figures from the run's reports:
#   flow_failures      failed steps + routed DRC errors (detailed router) + antenna nets
#                      (check_antennas after routing) + KLayout DRC errors of the final GDS
#   setup_slack_ns, hold_slack_ns, setup_violations, hold_violations: final (OpenRCX
#                      parasitics), worst over the slow and fast corners of one session
#   gate_failures      "failures = N" of the bench on 6_final.v (sky130_fd_sc_hd models,
#                      FUNCTIONAL, UNIT_DELAY #0.1: flops switch 0.1 ns after their edge, the
#                      bench samples 1 ns after it)
#   logic_leak_ua_*    the cells' leakage current at the kit's hot Liberty (review R29)
# and a few more. A step that fails, a report that is missing or unread, or a bench that does
# not finish prints no figure for what it lacks and makes the exit status non-zero; so does a
# gate-level failure (as make logic-test does for the RTL).
set -u -o pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
RUN=${RUN:-$ROOT/build/flow}
: "${FLOW_HOME:?munco: FLOW_HOME is not set (ORFS's flow folder)}"
: "${PDK_ROOT:?munco: PDK_ROOT is not set (the sky130A kit's parent folder)}"
for tool in make openroad yosys klayout iverilog vvp python3; do
    command -v $tool >/dev/null || { echo "munco: $tool is not on PATH"; exit 2; }
done

rm -rf "$RUN"
mkdir -p "$RUN"
cd "$RUN" || exit 2
REP=$RUN/reports/sky130hd/munco_cal/base
LOGS=$RUN/logs/sky130hd/munco_cal/base
RES=$RUN/results/sky130hd/munco_cal/base

# ORFS's deck skips the front-end rules (FEOL = false), where conb_1's npc.2 would show, and
# asks for four threads: its run-time copy checks both, on one thread.
DECK=$RUN/sky130hd.lydrc
sed -e 's/^FEOL    = false/FEOL    = true/' -e 's/^threads(4)$/threads(1)/' \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$DECK"
grep -q '^FEOL    = true' "$DECK" && grep -qx 'threads(1)' "$DECK" \
    || { echo "munco: ORFS's sky130hd DRC deck is missing or changed (FEOL = false, threads(4) expected)"; exit 2; }

# two threads at most: other work shares the machine's cores
ORFS=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk"
      WORK_HOME="$RUN" NUM_CORES=2 KLAYOUT_DRC_FILE="$DECK")
steps="synth floorplan place cts route finish drc"
failed=""
for step in $steps; do
    if ! "${ORFS[@]}" $step > "$RUN/$step.log" 2>&1; then
        tail -n 20 "$RUN/$step.log"
        failed=$step
        break
    fi
done
if [ -n "$failed" ]; then
    echo "flow: step $failed failed (log $RUN/$failed.log); later steps not run; no figures"
    echo "gate-level test not run: the flow made no final netlist"
    exit 1
fi

# ---- figures from the run's reports; each read twice where the flow writes it twice ----
python3 - "$REP" "$LOGS" <<'EOF' || exit 1
import json, os, re, sys
rep, logs = sys.argv[1:3]

def text(path):
    if not os.path.isfile(path):
        sys.exit(f"flow: no report {path}")
    return open(path).read()

def metric(stage, key):
    d = json.loads(text(os.path.join(logs, stage + ".json")))
    if key not in d or not isinstance(d[key], (int, float)):
        sys.exit(f"flow: no metric {key} in {stage}.json")
    return d[key]

def count(report, label):
    m = re.findall(rf"^{label} (\d+)$", text(os.path.join(rep, report)), re.M)
    if len(m) != 1:
        sys.exit(f"flow: no single '{label} N' line in {report}")
    return int(m[0])

# both corners in the final session
log6 = text(os.path.join(logs, "6_report.log"))
for corner in ("slow", "fast"):
    if not re.search(rf"^read_liberty -corner {corner} \S+", log6, re.M):
        sys.exit(f"flow: the final report read no {corner} Liberty")

# routed design: detailed router's DRC (metric and its report agree) and antenna check
drc_route = metric("5_2_route", "detailedroute__route__drc_errors")
drc_lines = len(re.findall(r"^\s*violation type:", text(os.path.join(rep, "5_route_drc.rpt")), re.M))
if drc_lines != drc_route:
    sys.exit(f"flow: 5_route_drc.rpt lists {drc_lines} violations, the metric {drc_route}")
text(os.path.join(rep, "drt_antennas.log"))
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets")
# KLayout DRC of the final GDS: its count, and a log that ran both rule sections
drc_log = text(os.path.join(logs, "6_drc.log"))
if "FEOL section" not in drc_log or "BEOL section" not in drc_log:
    sys.exit("flow: the KLayout DRC log shows no FEOL and BEOL sections")
cnt = text(os.path.join(rep, "6_drc_count.rpt")).split()
if len(cnt) != 1 or not cnt[0].isdigit():
    sys.exit("flow: 6_drc_count.rpt holds no count")
drc_gds = int(cnt[0])

setup_v = metric("6_report", "finish__timing__drv__setup_violation_count")
hold_v = metric("6_report", "finish__timing__drv__hold_violation_count")
if (setup_v, hold_v) != (count("6_finish.rpt", "setup violation count"),
                         count("6_finish.rpt", "hold violation count")):
    sys.exit("flow: violation counts differ between 6_report.json and 6_finish.rpt")

figures = {
    "route_drc_errors": drc_route,
    "antenna_nets": antenna,
    "klayout_drc_errors": drc_gds,
    "flow_failures": drc_route + antenna + drc_gds,  # no step failed to get here
    "setup_slack_ns": f"{metric('6_report', 'finish__timing__setup__ws'):.3f}",
    "hold_slack_ns": f"{metric('6_report', 'finish__timing__hold__ws'):.3f}",
    "setup_violations": setup_v,
    "hold_violations": hold_v,
    "slew_violations": count("6_finish.rpt", "max slew violation count"),
    "cap_violations": count("6_finish.rpt", "max cap violation count"),
    "fanout_violations": count("6_finish.rpt", "max fanout violation count"),
    "fmax_mhz": f"{metric('6_report', 'finish__timing__fmax') / 1e6:.1f}",
    "cells": metric("6_report", "finish__design__instance__count__stdcell"),
    "registers": metric("6_report", "finish__design__instance__count__class:sequential_cell"),
    "cell_area_um2": f"{metric('6_report', 'finish__design__instance__area__stdcell'):.1f}",
    "die_area_um2": f"{metric('6_report', 'finish__design__die__area'):.1f}",
}
for name, value in figures.items():
    print(f"{name} = {value}")
EOF

# ---- the logic's leakage for idle and sleep (review R29) ----
# The FSM's cells are not in the transistor benches (d_cosim draws nothing): their leakage
# comes from OpenROAD's report_power on the final database at the kit's Liberty. The kit has
# none above 100 C: ss 1.60 V 100 C (the flow's slow corner) and ff 1.95 V 100 C are read, and
# tt 1.80 V at 25 C and 100 C give the growth with temperature, by which ff's figure is carried
# to 125 C: Arrhenius, I ~ exp(-Ea/kT), Ea from the two tt figures (an estimate: the kit's
# Liberty stops at 100 C). Current =
# leakage power / the Liberty's supply. Prints logic_leak_ua_ss100, logic_leak_ua_ff100,
# logic_leak_ua_tt25, logic_leak_ua_tt100 and logic_leak_ua_ff125_est.
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_100C_1v60 ff_100C_1v95 tt_025C_1v80 tt_100C_1v80; do
    printf 'read_liberty %s\nread_db %s\nreport_power\n' "$LIB/sky130_fd_sc_hd__$corner.lib" \
        "$RES/6_final.odb" > "$RUN/leak_$corner.tcl"
    openroad -no_init -exit "$RUN/leak_$corner.tcl" > "$RUN/leak_$corner.log" 2>&1 \
        || { tail -n 20 "$RUN/leak_$corner.log"; echo "flow: report_power at $corner failed"; exit 1; }
done
python3 - "$RUN" <<'EOF' || exit 1
import math, re, sys
run = sys.argv[1]
ua = {}
for corner, v in (("ss_100C_1v60", 1.60), ("ff_100C_1v95", 1.95), ("tt_025C_1v80", 1.80),
                  ("tt_100C_1v80", 1.80)):
    m = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", open(f"{run}/leak_{corner}.log").read(), re.M)
    if len(m) != 1:
        sys.exit(f"flow: no single Total line in the power report at {corner}")
    ua[corner] = float(m[0][2]) / v * 1e6
    if not ua[corner] > 0:
        sys.exit(f"flow: no leakage in the power report at {corner}")
print(f"logic_leak_ua_ss100 = {ua['ss_100C_1v60']:.4g}")
print(f"logic_leak_ua_ff100 = {ua['ff_100C_1v95']:.4g}")
print(f"logic_leak_ua_tt25 = {ua['tt_025C_1v80']:.4g}")
print(f"logic_leak_ua_tt100 = {ua['tt_100C_1v80']:.4g}")
# Arrhenius through tt at 298.15 and 373.15 K, carried from 373.15 to 398.15 K
ea_k = math.log(ua['tt_100C_1v80'] / ua['tt_025C_1v80']) / (1 / 298.15 - 1 / 373.15)
growth = math.exp(ea_k * (1 / 373.15 - 1 / 398.15))
print(f"logic_leak_ua_ff125_est = {ua['ff_100C_1v95'] * growth:.4g}")
EOF

# ---- the FSM's bench on the final netlist ----
NETLIST=$RES/6_final.v
V=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
test -f "$NETLIST" || { echo "gate-level test not run: no $NETLIST"; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$RUN/tb_gate.vvp" \
    -s tb_munco_cal "$V/primitives.v" "$V/sky130_fd_sc_hd.v" "$NETLIST" \
    "$ROOT/tests/logic/tb_munco_cal.sv" > "$RUN/tb_gate_build.log" 2>&1 \
    || { cat "$RUN/tb_gate_build.log"; echo "gate-level test not built"; exit 1; }
vvp -n "$RUN/tb_gate.vvp" > "$RUN/tb_gate.log" 2>&1
rc=$?
n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$RUN/tb_gate.log")
if [ $rc -ne 0 ] || [ "$(printf '%s\n' "$n" | grep -c .)" -ne 1 ]; then
    tail -n 20 "$RUN/tb_gate.log"
    echo "gate-level test did not finish (vvp exit $rc; log $RUN/tb_gate.log)"
    exit 1
fi
grep -q '^TIMEOUT' "$RUN/tb_gate.log" && echo "gate-level test: the bench timed out"
grep '^FAIL' "$RUN/tb_gate.log"
echo "gate_failures = $n"
test "$n" -eq 0
