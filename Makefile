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
# Prints one line per case and "failures = N"; exits non-zero unless it ran to the end with
# no failure. Under signoff each run builds in its own $SIGNOFF_DIR, so parallel runs never
# share an object.
LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/logic,$(BUILD)/logic)

.PHONY: logic-test
logic-test:
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_munco_cal.vvp -s tb_munco_cal \
	    tests/logic/tb_munco_cal.sv rtl/munco_cal.sv
	@vvp -n $(LOGIC_DIR)/tb_munco_cal.vvp > $(LOGIC_DIR)/tb_munco_cal.log; \
	    rc=$$?; cat $(LOGIC_DIR)/tb_munco_cal.log; \
	    test $$rc -eq 0 && grep -qx 'failures = 0' $(LOGIC_DIR)/tb_munco_cal.log
