# ------------------------------------------------------------------------------
# Makefile  build and bench targets
# ------------------------------------------------------------------------------

BUILD := build
RTL   := rtl/sar_ctrl.sv
COSIM := rtl/sar_ctrl_cosim.v

# Port order that the d_cosim node lists rely on
COSIM_PORTS := VL_DATA(,inputs,29,0)VL_DATA(8,dither,6,0)VL_DATA(16,result,13,0)VL_DATA(,controls,30,0)VL_DATA(,weight,19,0)

.PHONY: all venv cosim logic lint test-logic test convert crossings offset-spread layout layout-image model flow datasheet clean

VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

all: cosim logic model

# ------------------------------------------------------------------------------
# Python for the measurements and their tests
# ------------------------------------------------------------------------------

venv: $(VENV)/ready

# system site packages keep the image's numpy; pip adds what is missing
$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Whole-circuit conversion at the typical corner
# ------------------------------------------------------------------------------

convert: venv cosim layout
	signoff sim signoff/sar_adc.toml adc --corner tt_1p20v_27c --at shift=32

# ------------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------------------------

# about an hour, two simulations at a time; writes doc/crossings.rst
crossings: venv cosim
	$(PYTHON) scripts/crossings.py run
	$(PYTHON) scripts/crossings.py doc

# ------------------------------------------------------------------------------
# Comparator offset spread by device group, outside CI
# ------------------------------------------------------------------------------

# 32 samples of the comparator bench at tt for the schematic, the extracted
# core and each device group, then each latch size moved by the kit's draw,
# three simulations at a time (about an hour); results in doc/offset_spread.rst
offset-spread: venv layout
	$(PYTHON) scripts/offset_spread.py run
	$(PYTHON) scripts/offset_spread.py latch

# ------------------------------------------------------------------------------
# Full check
# ------------------------------------------------------------------------------

test: venv cosim layout model
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sar_core.toml | tee $(BUILD)/signoff_core.log
	signoff run signoff/sar_bootstrap.toml | tee $(BUILD)/signoff_bootstrap.log
	signoff run signoff/sar_dac.toml | tee $(BUILD)/signoff_dac.log
	signoff run signoff/sar_adc.toml | tee $(BUILD)/signoff.log
	@echo "Open items in signoff/pending:"
	@cat signoff/pending
	@tail -n 1 $(BUILD)/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 $(BUILD)/signoff_bootstrap.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 $(BUILD)/signoff_dac.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# Rewrites the characteristics table of doc/datasheet.rst and its plots from
# the last full sign-off run; RUN names that run in the generated text.
RUN ?= the last sign-off run in $(BUILD)/signoff

datasheet: venv
	$(PYTHON) scripts/datasheet.py table --config signoff/sar_core.toml --run-folder $(BUILD)/signoff/sar_core \
	    --config signoff/sar_bootstrap.toml --run-folder $(BUILD)/signoff/sar_bootstrap \
	    --config signoff/sar_dac.toml --run-folder $(BUILD)/signoff/sar_dac \
	    --config signoff/sar_adc.toml --run-folder $(BUILD)/signoff/sar_adc --run "$(RUN)" doc/datasheet.rst
	$(PYTHON) scripts/datasheet.py plots --run-folder $(BUILD)/signoff/sar_adc --run "$(RUN)" --out doc

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

# Always redrawn and extracted (a few seconds), so a patched script in a fault
# copy can never leave an older GDS or netlist in place. The arrays are given
# to signoff as Magic's netlist with each weight's parallel units merged into
# one instance, which simulates many times faster than unit by unit.
# The kit's PCell library writes a fixed file name in the temporary folder and
# removes it, so two trees drawing at once (the planted faults) each get their
# own folder.
PCELLS := TMPDIR=$(abspath $(BUILD))/tmp $(PYTHON_EXE)

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with klayout"; exit 1; }
	mkdir -p $(BUILD)/tmp
	$(PCELLS) layout/sar_core.py $(BUILD)/gds/sar_core.gds
	$(PCELLS) layout/sar_bootstrap.py $(BUILD)/gds/sar_bootstrap.gds
	$(PCELLS) layout/sar_dac.py $(BUILD)/gds/sar_dac.gds
	signoff extract signoff/sar_dac.toml sar_dac -D merged= --to $(BUILD)/extracted/magic \
	    --out $(BUILD)/signoff/sar_dac_magic > /dev/null
	python3 scripts/merge_units.py $(BUILD)/extracted/magic/sar_dac.spice $(BUILD)/extracted/sar_dac_merged.spice

layout-image: layout
	$(PYTHON_EXE) layout/image.py $(BUILD)/gds/sar_core.gds doc/sar_core_layout.png 480 820
	$(PYTHON_EXE) layout/image.py $(BUILD)/gds/sar_bootstrap.gds doc/sar_bootstrap_layout.png 480 610
	$(PYTHON_EXE) layout/image.py $(BUILD)/gds/sar_dac.gds doc/sar_dac_layout.png 520 645

# ------------------------------------------------------------------------------
# Controller library for d_cosim
# ------------------------------------------------------------------------------

cosim: $(BUILD)/sar_ctrl_cosim.so

# vlnggen exits 0 when Verilator fails, so the library and the port order are
# checked before the copy.
$(BUILD)/sar_ctrl_cosim.so: $(COSIM) $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- -j 2 --top-module sar_ctrl_cosim \
	    ../../$(COSIM) ../../$(RTL) > vlnggen.log 2>&1
	@test -f $(BUILD)/cosim/sar_ctrl_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	@cat $(BUILD)/cosim/sar_ctrl_cosim_obj_dir/inputs.h $(BUILD)/cosim/sar_ctrl_cosim_obj_dir/outputs.h \
	    | grep VL_DATA | tr -d '\n' | grep -qxF '$(COSIM_PORTS)' \
	    || { echo "d_cosim port order differs from $(COSIM)"; exit 1; }
	cp $(BUILD)/cosim/sar_ctrl_cosim.so $@.new
	mv $@.new $@

# ------------------------------------------------------------------------------
# Controller through the stock flow
# ------------------------------------------------------------------------------

# about 6 minutes on 2 cores, run in build/flow
flow:
	python3 flow/run.py

# ------------------------------------------------------------------------------
# Controller benches
# ------------------------------------------------------------------------------

logic:
	@sh scripts/logic_bench.sh

# ------------------------------------------------------------------------------
# Real-number model of the converter with the controller
# ------------------------------------------------------------------------------

MODEL    := model/sar_adc_model.sv
MODEL_TB := tb/model_tb.sv

model: $(BUILD)/model/model_tb

# A failed build removes the old binary, so no bench runs a stale model.
$(BUILD)/model/model_tb: $(RTL) $(MODEL) $(MODEL_TB)
	rm -rf $@ $(BUILD)/model/obj
	mkdir -p $(BUILD)/model
	verilator --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module model_tb \
	    --Mdir $(BUILD)/model/obj -o model_tb $(RTL) $(MODEL) $(MODEL_TB) \
	    > $(BUILD)/model/build.log 2>&1 || { cat $(BUILD)/model/build.log; exit 1; }
	cp $(BUILD)/model/obj/model_tb $@

lint:
	verilator --lint-only $(RTL)
	verilator --lint-only --top-module sar_ctrl_cosim $(COSIM) $(RTL)
	yosys -q -p 'read_slang $(RTL); hierarchy -check -top sar_ctrl'

test-logic: cosim
	python3 -m pytest -q tests/test_logic_cosim.py

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/logic $(BUILD)/flow $(BUILD)/sar_ctrl_cosim.so $(BUILD)/model
