# Aborot top-level targets
PYTHON := .venv/bin/python
RTL := $(sort $(wildcard rtl/*.sv))
BUILD := build
export TMPDIR := /tmp

.PHONY: all venv rtl test lock tuning logic loop-beh phase-noise signoff clean

all: rtl

venv: .venv/ok

.venv/ok: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# LOGIC BUILD
rtl: $(BUILD)/rtl/aborot_logic.vvp $(BUILD)/rtl/aborot_logic.json

$(BUILD)/rtl/aborot_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

$(BUILD)/rtl/aborot_logic.json: $(RTL)
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/rtl/yosys.log -p "read_slang $(RTL); synth -top aborot_logic; stat; write_json $@"

# TESTS
test: venv rtl
	$(PYTHON) -m pytest -q tests

# LOGIC BENCH
logic: venv rtl
	signoff sim signoff/aborot.toml logic

# BEHAVIOURAL LOOP
loop-beh: venv
	$(PYTHON) benches/loop_bench.py --behavioural --folder $(BUILD)/loop_beh

# TYPICAL LOCK ON TRANSISTORS
lock: venv rtl
	signoff sim signoff/aborot.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(BUILD)/signoff/aborot.sim.loop/spec/loop/tt doc/lock_transient.png

# TUNING CURVES
tuning: venv
	signoff sim signoff/aborot.toml dco --samples 0
	$(PYTHON) scripts/plot_tuning.py doc/tuning_curves.png $(addprefix $(BUILD)/signoff/aborot.sim.dco/spec/dco/,tt ss ff)

# PHASE NOISE BY SOURCE
phase-noise: venv rtl
	signoff sim signoff/aborot.toml model --corner ss --samples 0
	$(PYTHON) scripts/plot_phase_noise.py $(BUILD)/signoff/aborot.sim.model/spec/model/ss/model_noise.json doc/phase_noise.png

signoff: venv rtl
	signoff run signoff/aborot.toml -j 8

clean:
	rm -rf $(BUILD)
