# munco: build and test entry points. Every product goes to build/ (not committed).

ROOT  := $(abspath .)
BUILD := $(ROOT)/build

# ---------------------------------------------------------------------------------------------
# Calibration FSM (rtl/munco_cal.sv): d_cosim library and logic bench
# ---------------------------------------------------------------------------------------------
CAL_RTL := rtl/munco_cal.sv rtl/munco_cal_cosim.sv

# d_cosim library for ngspice: Verilator through ngspice's vlnggen script, run inside
# build/cosim/work so its objects stay out of the tree. vlnggen names its output after the
# first *.v argument; with .sv sources it writes "work/.so", which is renamed here. Flags are
# Verilator's and vlnggen's own (-Os -fpic), no -march.
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/munco_cal_cosim.so

.PHONY: cosim
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(CAL_RTL)
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice -b vlnggen -- -Wall --top-module munco_cal_cosim \
	    $(addprefix $(ROOT)/,$(CAL_RTL)) > ../vlnggen.log 2>&1 \
	    || { cat ../vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/work/.so || { cat $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

# Icarus Verilog bench of munco_cal: reset phase sweep, SAR result per threshold, enable cases.
# Prints one line per case and "failures = N". logic-bench (signoff's command bench logic_reset)
# exits non-zero only when the bench did not run to its end and print that line (a compile error,
# a crash), so that the row logic_failures judges N; logic-test fails on any failed case too.
# Under signoff each run builds in its own $SIGNOFF_DIR, so parallel runs never share an object.
LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,$(BUILD)/logic)

.PHONY: logic-bench logic-test
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_munco_cal.vvp -s tb_munco_cal \
	    tests/logic/tb_munco_cal.sv rtl/munco_cal.sv
	@vvp -n $(LOGIC_DIR)/tb_munco_cal.vvp > $(LOGIC_DIR)/tb_munco_cal.log; \
	    rc=$$?; cat $(LOGIC_DIR)/tb_munco_cal.log; \
	    test $$rc -eq 0 && grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/tb_munco_cal.log

logic-test: logic-bench
	@grep -qx 'failures = 0' $(LOGIC_DIR)/tb_munco_cal.log

# munco_cal through the OpenROAD flow (ORFS under $FLOW_HOME: flow/config.mk,
# flow/constraint.sdc) on sky130hd at 5 MHz with the slow and fast corners, KLayout's DRC of its
# GDS, then the Icarus bench above on the flow's final netlist (review R19). flow/run_flow.sh
# works in $SIGNOFF_DIR/flow under signoff (bench logic_flow), build/flow otherwise, on two
# threads; prints flow_failures, setup and hold slack, violations and gate_failures.
.PHONY: logic-flow
logic-flow:
	@flow/run_flow.sh

# The FSM's RTL bench, then the flow and the gate-level bench: everything in build/logic and
# build/flow
.PHONY: logic
logic: logic-test
	@$(MAKE) -s logic-flow

# ---------------------------------------------------------------------------------------------
# Analog: the transistor-level benches through the project's sign-off command `signoff`
# ---------------------------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/munco.toml

# ---------------------------------------------------------------------------------------------
# Python for the scripts: one venv under build/ with numpy, scipy and matplotlib, made once and
# reused (its stamp file marks a finished install). `make typ`, `make test` and .ci/run all use
# it; `rm -rf build/venv` makes it afresh. PYTHON_BASE is the interpreter that makes the venv.
# ---------------------------------------------------------------------------------------------
PYTHON_BASE ?= /usr/bin/python3
VENV        := $(BUILD)/venv
VENV_STAMP  := $(VENV)/.munco-installed
PY_PACKAGES := numpy scipy matplotlib
PYTHON      := $(VENV)/bin/python

.PHONY: venv
venv: $(VENV_STAMP)

$(VENV_STAMP):
	@command -v $(PYTHON_BASE) >/dev/null || { echo "munco: no $(PYTHON_BASE) to make the venv"; exit 2; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PY_PACKAGES)
	$(PYTHON) -c 'import numpy, scipy, matplotlib'
	@touch $@

# VDD and TEMP override the typical corner's supply and temperature: make typ VDD=1.62 TEMP=-40.
# TT_VDD and TT_TEMP are the tt corner's own (signoff/munco.limits.toml). `make typ` always names
# both with --at: `signoff sim --corner tt` with no --at would also run every own row's supply
# (the 1.5 V stretch rows and the supply-end rows) at tt, four calibrate runs instead of one.
VDD  ?=
TEMP ?=
TT_VDD  := 1.8
TT_TEMP := 27
NUMBER_RE := ^-?[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$$
TYP_AT := --at vdd=$(or $(VDD),$(TT_VDD)) --at temp=$(or $(TEMP),$(TT_TEMP))

.PHONY: check-env
check-env:
	@test -n "$(PDK_ROOT)" || { echo "munco: PDK_ROOT is not set (the sky130A kit's parent folder)"; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "munco: no sky130A kit under PDK_ROOT=$(PDK_ROOT)"; exit 2; }
	@if [ -n "$(VDD)" ] && ! echo "$(VDD)" | grep -Eq '$(NUMBER_RE)'; then \
	    echo "munco: VDD must be a number in volts, got '$(VDD)'"; exit 2; fi
	@if [ -n "$(TEMP)" ] && ! echo "$(TEMP)" | grep -Eq '$(NUMBER_RE)'; then \
	    echo "munco: TEMP must be a number in degrees C, got '$(TEMP)'"; exit 2; fi
	@command -v $(SIGNOFF) >/dev/null || { echo "munco: the sign-off command '$(SIGNOFF)' is not on PATH"; exit 2; }

# The whole transmitter at typical (or VDD/TEMP), one calibrate run: the run in build/typ, its
# waveform in build/calibrate_typ.png. Nothing under docs/ changes (docs-plots does that).
# build/typ.point names the point of the last finished run, for docs-plots.
TYP_OUT   := $(BUILD)/typ
TYP_POINT := $(BUILD)/typ.point

.PHONY: typ
typ: check-env cosim venv drawn
	@rm -f $(TYP_POINT)
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt $(TYP_AT) --out $(TYP_OUT)
	$(PYTHON) scripts/plot_calibrate.py $(TYP_OUT)/spec/calibrate $(BUILD)/calibrate_typ.png
	@echo "tt $(TYP_AT)" > $(TYP_POINT)

# The committed plots under docs/, each from its generator. docs/model_amplitude.png and
# docs/carrier_vtune.png: scripts/plot_model.py on a model run. docs/munco_core_layout.png,
# docs/munco_envdet_layout.png, docs/munco_cmp_layout.png: the drawn cells (scripts/plot_layout.py
# on each GDS). docs/calibrate_typ.png: the
# calibrate run of `make typ` at the typical corner's own supply and temperature; when the last
# finished `make typ` ran elsewhere (VDD or TEMP) or not at all, the typical run is made first.
TYP_NOMINAL := tt --at vdd=$(TT_VDD) --at temp=$(TT_TEMP)
# the model's plots (docs/model_amplitude.png, docs/carrier_vtune.png) read a run of the bench
# model at the four corners: `make model`'s, or MODEL_RUN=<signoff's spec/model folder>
MODEL_RUN ?= $(BUILD)/model-run/spec/model

.PHONY: docs-plots
docs-plots: venv
	@if [ -n "$(VDD)$(TEMP)" ]; then \
	    echo "munco: docs-plots draws the typical run only; leave VDD and TEMP unset"; exit 2; fi
	@grep -qxF -- "$(TYP_NOMINAL)" $(TYP_POINT) 2>/dev/null || $(MAKE) typ VDD= TEMP=
	$(PYTHON) scripts/plot_calibrate.py $(TYP_OUT)/spec/calibrate docs/calibrate_typ.png
	$(MAKE) layout-png
	cp $(BUILD)/core/munco_core.png docs/munco_core_layout.png
	cp $(BUILD)/envdet/munco_envdet.png docs/munco_envdet_layout.png
	cp $(BUILD)/cmp/munco_cmp.png docs/munco_cmp_layout.png
	@test -d $(MODEL_RUN) || { echo "munco: no model run in $(MODEL_RUN): run make model first"; exit 2; }
	$(PYTHON) scripts/plot_model.py $(MODEL_RUN) docs

# Every corner of the calibrate and tune benches, and the mismatch benches with 50 samples at
# their rows' corners: offset (tt, ss_cold, ss_hot on 1.62 V, each at its detector level),
# envdet_mm (tt, ss_cold, ss_hot), dac_mm (ss_cold)
.PHONY: corners
corners: check-env cosim venv drawn
	$(SIGNOFF) sim $(CONFIG) calibrate
	$(SIGNOFF) sim $(CONFIG) tune
	$(SIGNOFF) sim $(CONFIG) offset envdet_mm dac_mm --samples 50

# ---------------------------------------------------------------------------------------------
# The envelope model (model/munco_vco.va, OpenVAF) and its command benches: model (the fit at a
# corner and ith_error), model_cal (model against transistors, review R11/R16), yield (the
# 500-sample Monte Carlo on the model, ss_cold and ss_hot on 1.62 V)
# ---------------------------------------------------------------------------------------------
OPENVAF  ?= openvaf
MODEL_OSDI := $(BUILD)/model/munco_vco.osdi

.PHONY: model-osdi
model-osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/munco_vco.va
	@mkdir -p $(BUILD)/model
	$(OPENVAF) model/munco_vco.va -o $@ > $(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

# Fit the model at every corner from the block benches and compare its threshold current with
# the transistors' (bench model), then the model against transistors' calibration at ss_cold and
# ss_hot (bench model_cal). Runs in build/model-run.
.PHONY: model
model: check-env cosim venv drawn model-osdi
	$(SIGNOFF) sim $(CONFIG) model --out $(BUILD)/model-run
	$(SIGNOFF) sim $(CONFIG) model_cal --out $(BUILD)/model-run-cal

# The model Monte Carlo at ss_cold and ss_hot on 1.62 V (bench yield): refit, mismatch measured
# with fixed seeds, 500 samples of the calibration on the model. Runs in build/yield-run.
.PHONY: yield
yield: check-env cosim venv drawn model-osdi
	$(SIGNOFF) sim $(CONFIG) yield --out $(BUILD)/yield-run

# ---------------------------------------------------------------------------------------------
# Layout: munco_core drawn by layout/munco_core.tcl in Magic with the kit's device generators
# ---------------------------------------------------------------------------------------------
MAGIC    ?= magic
PYTHON_EXE ?= python3
CORE_GDS := $(BUILD)/core/munco_core.gds
CORE_CONFIG := signoff/core.toml

.PHONY: core-gds
core-gds: $(CORE_GDS)

$(CORE_GDS): layout/munco_core.tcl | check-env
	@mkdir -p $(BUILD)/core
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/munco_core.tcl > $(BUILD)/core-gds.log 2>&1 || { cat $(BUILD)/core-gds.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/core-gds.log; echo "core-gds: Magic wrote no GDS"; exit 1; }

# munco_envdet drawn (layout/munco_envdet.tcl): its GDS for signoff/envdet.toml and for
# munco_envdet's `layout` in signoff/munco.toml; the device cells go to build/envdet/mag.
ENVDET_GDS := $(BUILD)/envdet/munco_envdet.gds

.PHONY: envdet-gds
envdet-gds: $(ENVDET_GDS)

$(ENVDET_GDS): layout/munco_envdet.tcl | check-env
	@mkdir -p $(BUILD)/envdet
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/munco_envdet.tcl > $(BUILD)/envdet-gds.log 2>&1 || { cat $(BUILD)/envdet-gds.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/envdet-gds.log; echo "envdet-gds: Magic wrote no GDS"; exit 1; }

# munco_cmp drawn by layout/munco_cmp.tcl (signoff/cmp.toml signs it off)
CMP_GDS := $(BUILD)/cmp/munco_cmp.gds

.PHONY: cmp-gds
cmp-gds: $(CMP_GDS)

$(CMP_GDS): layout/munco_cmp.tcl | check-env
	@mkdir -p $(BUILD)/cmp
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/munco_cmp.tcl > $(BUILD)/cmp-gds.log 2>&1 || { cat $(BUILD)/cmp-gds.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cmp-gds.log; echo "cmp-gds: Magic wrote no GDS"; exit 1; }

# The benches' netlist of the drawn core: Magic's extraction with parallel fingers merged
# (layout/extract_core.tcl), named as munco_core's `extracted` netlist in signoff/munco.toml.
CORE_EXT := $(BUILD)/core/ext/munco_core.spice

.PHONY: core-ext
core-ext: $(CORE_EXT)

$(CORE_EXT): $(CORE_GDS) layout/extract_core.tcl
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/extract_core.tcl > $(BUILD)/core-ext.log 2>&1 || { cat $(BUILD)/core-ext.log; exit 1; }
	@grep -q '^.subckt munco_core tankp tankn vtune ibias d4 d3 d2 d1 d0 t2 t1 t0 en vdd vss' $@ \
	    || { cat $(BUILD)/core-ext.log; echo "core-ext: no munco_core netlist with its ports"; exit 1; }

# Every drawn cell that the benches simulate: the core's merged extraction, the detector's and
# the comparator's GDS (signoff extracts those two itself, every finger its own instance)
.PHONY: drawn
drawn: core-ext envdet-gds cmp-gds

# The core's own sign-off (DRC, LVS, extraction, area), then the calibrate and tune benches on
# its extracted netlist at the typical corner
.PHONY: core
core: check-env cosim venv drawn
	$(SIGNOFF) run $(CORE_CONFIG)
	PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) calibrate --corner tt --at vdd=$(TT_VDD) --at temp=$(TT_TEMP)
	PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) tune --corner tt --at vdd=$(TT_VDD) --at lcoil=46.06n,47.94n

# The layouts' pictures for the docs (build/core/munco_core.png, build/envdet/munco_envdet.png,
# build/cmp/munco_cmp.png)
.PHONY: layout-png
layout-png: core-gds envdet-gds cmp-gds
	$(PYTHON_EXE) scripts/plot_layout.py $(CORE_GDS) $(BUILD)/core/munco_core.png
	$(PYTHON_EXE) scripts/plot_layout.py $(ENVDET_GDS) $(BUILD)/envdet/munco_envdet.png
	$(PYTHON_EXE) scripts/plot_layout.py $(CMP_GDS) $(BUILD)/cmp/munco_cmp.png

# What CI runs: build the cosim library and the three drawn cells, then each drawn cell's own
# sign-off (core, detector, comparator) and the whole transmitter's (all four run; any failing
# fails the target). Each ends in its verdict line; only SIGNOFF PASS is signed off, SIGNOFF
# OPEN means every miss is on signoff/pending.
.PHONY: test
test: check-env cosim venv drawn model-osdi
	@PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) run $(CORE_CONFIG); a=$$?; \
	    PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/envdet.toml; e=$$?; \
	    PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) run signoff/cmp.toml; c=$$?; \
	    PATH="$(VENV)/bin:$$PATH" $(SIGNOFF) run $(CONFIG); b=$$?; \
	    test $$a -eq 0 && test $$e -eq 0 && test $$c -eq 0 && test $$b -eq 0

.PHONY: clean
clean:
	rm -rf build

# docs/fsk_vtune.png: the carrier and the amplitude against Vtune at the calibrated code, the
# four corners, from a run of the bench fsk (FSK_RUN: a `signoff sim ... fsk --out DIR` folder,
# or signoff run's build/signoff/munco; scripts/plot_fsk.py reads spec/fsk/<corner>/run.log)
FSK_RUN ?= $(BUILD)/signoff/munco

.PHONY: fsk-plot
fsk-plot: venv
	@test -d $(FSK_RUN)/spec/fsk || { echo "munco: no fsk run in $(FSK_RUN): set FSK_RUN=DIR"; exit 2; }
	$(PYTHON) scripts/plot_fsk.py $(FSK_RUN) docs/fsk_vtune.png
