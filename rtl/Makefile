# Loop logic: cosimulation core, lint, testbenches and reset check

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/rtl
SOURCES := $(sort $(wildcard $(CURDIR)/*.sv))
TESTBENCHES := $(ROOT)/tb

# Core parameters, overridden per loop run
G ?= 2048
ALPHA ?= 36
BETA ?= 10
FINE_PRESET ?= 256
SET_POINT ?= 24
LOCK_COUNT ?= 64
LOCK_TOL ?= 4
HALF_PERIOD ?= 14
VVP ?= $(BUILD)/loop_core.vvp
COSIM_VVP ?= $(BUILD)/loop_core_cosim.vvp

PARAMETER_NAMES := G ALPHA BETA FINE_PRESET SET_POINT LOCK_COUNT LOCK_TOL HALF_PERIOD
PARAMETERS = $(foreach name,$(PARAMETER_NAMES),-P $(1).$(name)=$($(name)))

.PHONY: all cosim lint test reset

all:
	mkdir -p $(dir $(VVP))
	iverilog -g2012 -s loop_core $(call PARAMETERS,loop_core) -o $(VVP) $(SOURCES)

# The same core under a top that d_cosim can load
cosim:
	mkdir -p $(dir $(COSIM_VVP))
	iverilog -g2012 -s loop_core_cosim $(call PARAMETERS,loop_core_cosim) -o $(COSIM_VVP) $(SOURCES) $(TESTBENCHES)/loop_core_cosim.sv

lint:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/lint.log -p 'read_slang $(SOURCES) --top loop_core; synth -top loop_core; tee -o $(BUILD)/stat.txt stat' \
		|| { grep -iE -A3 '(error|warning)' $(BUILD)/lint.log; exit 1; }
	grep -E '^ +[0-9]+ +cells$$' $(BUILD)/stat.txt

# A failing testbench calls $stop, which vvp -N turns into exit code 1. vvp then prints a
# line of its own, dropped here so that the summary stays last.
test:
	mkdir -p $(BUILD)
	iverilog -g2012 -s loop_tb -o $(BUILD)/loop_tb.vvp $(SOURCES) $(TESTBENCHES)/loop_tb.sv
	vvp -N $(BUILD)/loop_tb.vvp | grep -v '\$$stop called'

reset:
	mkdir -p $(BUILD)
	iverilog -g2012 -s reset_tb -o $(BUILD)/reset_tb.vvp $(SOURCES) $(TESTBENCHES)/reset_tb.sv
	vvp -N $(BUILD)/reset_tb.vvp | grep -v '\$$stop called'
