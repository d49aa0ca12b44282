# Logic: cosimulation core, lint, testbenches and reset check

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/rtl
SOURCES := $(sort $(wildcard $(CURDIR)/*.sv))
TESTBENCHES := $(ROOT)/tb
PYTHON ?= python3

# Core parameters, overridden per loop run
G ?= 2048
FINE_PRESET ?= 256
SET_POINT ?= 24
LOCK_COUNT ?= 64
LOCK_TOL ?= 4
HALF_PERIOD ?= 14
VVP ?= $(BUILD)/loop_core.vvp
COSIM_VVP ?= $(BUILD)/loop_core_cosim.vvp

PARAMETER_NAMES := G FINE_PRESET SET_POINT LOCK_COUNT LOCK_TOL HALF_PERIOD
# The gains default to the logic's own (rtl/gains.sv) and are passed only when given
GAIN_NAMES := ALPHA BETA ALPHA_SHIFT BETA_SHIFT
PARAMETERS = $(foreach name,$(PARAMETER_NAMES),-P $(1).$(name)=$($(name))) \
	$(foreach name,$(GAIN_NAMES),$(if $($(name)),-P $(1).$(name)=$($(name))))

IVERILOG := iverilog -g2012 -Wimplicit -I$(CURDIR) -I$(TESTBENCHES)

# Icarus quietly makes an implicit net of a package name that it meets first in a port
# connection, so a compile that warns of any implicit net fails.
COMPILE = $(IVERILOG) $(1) 2>&1 | tee $(BUILD)/compile.log && ! grep -q 'warning: implicit' $(BUILD)/compile.log
TESTS := loop_tb reset_tb divide_tb counter_tb band_search_tb calibration_tb run_length_tb trim_tb align_tb \
	registers_tb pll_logic_tb

.PHONY: all cosim lint test reset

all:
	mkdir -p $(dir $(VVP)) $(BUILD)
	$(call COMPILE,-s loop_core $(call PARAMETERS,loop_core) -o $(VVP) $(SOURCES))

# The same core under a top that d_cosim can load
cosim:
	mkdir -p $(dir $(COSIM_VVP))
	$(IVERILOG) -s loop_core_cosim $(call PARAMETERS,loop_core_cosim) -o $(COSIM_VVP) $(SOURCES) $(TESTBENCHES)/loop_core_cosim.sv

# The coarse DAC codes of the trim, written from the code map. Packages, not include files, carry
# what several files share, because the loop bench compiles rtl/*.sv without an include path.
coarse_codes.sv: $(ROOT)/model/fdcc_dac.py
	$(PYTHON) $< $@

# Yosys prints its own warnings at the start of a line and slang's carry "warning:". ABC's notes
# ("ABC: Warning: The network is combinational") are about its internal netlists and pass.
lint:
	mkdir -p $(BUILD)
	@for top in pll_logic loop_core; do \
		yosys -q -l $(BUILD)/lint_$$top.log -p "read_slang -I $(CURDIR) $(SOURCES) --top $$top; synth -top $$top; tee -o $(BUILD)/stat_$$top.txt stat" \
			|| { grep -iE -A3 '(error|warning)' $(BUILD)/lint_$$top.log; exit 1; }; \
		if grep -E '^Warning|: warning:' $(BUILD)/lint_$$top.log; then exit 1; fi; \
		echo "$$top: $$(grep -E '^ +[0-9]+ +cells$$' $(BUILD)/stat_$$top.txt | head -1 | tr -s ' ')"; \
	done

# A failing testbench calls $stop, which vvp -N turns into exit code 1. vvp then prints a
# line of its own, dropped here so that the summary stays last.
test:
	mkdir -p $(BUILD)
	@failed=""; \
	for bench in $(TESTS); do \
		echo "== $$bench"; \
		$(call COMPILE,-s $$bench -o $(BUILD)/$$bench.vvp $(SOURCES) $(TESTBENCHES)/plant.sv $(TESTBENCHES)/$$bench.sv) || exit 1; \
		vvp -N $(BUILD)/$$bench.vvp | grep -v -e '\$$stop called' -e '\$$finish called' || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "testbenches failed:$$failed"; exit 1; fi; \
	echo "testbenches passed: $(words $(TESTS))"

# Unknown outputs of the whole logic; the last line is reset_unknown = N
reset:
	mkdir -p $(BUILD)
	$(call COMPILE,-s pll_logic_reset_tb -o $(BUILD)/pll_logic_reset_tb.vvp $(SOURCES) $(TESTBENCHES)/plant.sv $(TESTBENCHES)/pll_logic_reset_tb.sv)
	vvp -N $(BUILD)/pll_logic_reset_tb.vvp | grep -v -e '\$$stop called' -e '\$$finish called'
