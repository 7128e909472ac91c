SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(ROOT)/$(VENV)/bin/python3

# benches call python3, which must be the one with the packages
export PATH := $(ROOT)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv gmid layout extracted pictures main test clean design gate_top gate_ac loop_amp_ac steering_run pin_step startup_100us startup_1ms crossings

all: venv rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# test sequencer through vlnggen for d_cosim
rtl: $(BUILD)/rtl/sequencer_model.spice

$(BUILD)/rtl/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen $(ROOT)/rtl/sequencer_cosim.v $(ROOT)/rtl/sequencer.sv > vlnggen.log 2>&1 < /dev/null
	test -f $@ || { tail -n 20 $(BUILD)/rtl/vlnggen.log; exit 1; }

$(BUILD)/rtl/sequencer_model.spice: $(BUILD)/rtl/sequencer_cosim.so
	echo '.model sequencer_logic d_cosim simulation="$(ROOT)/$<"' > $@

# drawn core, gds under build/layout
layout: venv
	$(PYTHON) layout/core.py $(BUILD)/layout

# magic's extraction of the core with each device's fingers merged, the netlists the benches simulate
extracted: layout
	signoff extract layout/extract.toml
	for cell in loop_amp steering; do \
	    $(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/extracted/$$cell.merged.spice || exit 1; \
	done

# layout pictures in doc/
pictures: layout
	for cell in loop_amp steering; do \
	    klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/layout_$$cell.png; \
	done

gmid: venv
	$(PYTHON) design/gmid/gmid.py

clean:
	rm -rf $(BUILD)

# unit tests of the measurements, then every sign-off configuration
test: all extracted
	$(PYTHON) -m unittest discover -s tests
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the whole loop at tt on PRBS7
main: all
	design/run_deck.sh --cells benches/prbs7.sp tt $(BUILD)/main
	grep -E '^iset[01]_' $(BUILD)/main/run.log
	$(PYTHON) -m portlase.post prbs7 $(BUILD)/main
	$(PYTHON) -m portlase.plot $(BUILD)/main doc/prbs7_tt.png

# design runs outside the sign-off rows, recorded in design/results
design: gate_top gate_ac loop_amp_ac steering_run pin_step startup_100us startup_1ms

gate_top: all
	design/record.sh gate_top --cells design/runs/gate_top.sp

gate_ac: venv
	design/record.sh gate_ac design/gate_driver/ac.sp

loop_amp_ac: venv
	design/record.sh loop_amp_ac design/loop_amp/ac.sp

steering_run: venv
	design/record.sh steering_run design/steering/switch.sp

pin_step: venv
	design/record.sh pin_step --param pin_cap=50p design/steering/pinstep.sp

startup_100us: all
	POST=startup design/record.sh startup_100us --cells --param ramp=100u benches/startup.sp

startup_1ms: all
	POST=startup design/record.sh startup_1ms --cells --param ramp=1m benches/startup.sp

# each block's shortest bench at the crossings of the specification's ranges, once, recorded
CROSSINGS := cross_ss_cold_3v6 cross_ff_hot_3v0 cross_ss_fast_passives cross_ff_slow_passives
CROSS := TARGET=crossings CORNERS="$(CROSSINGS)" design/record.sh

crossings: all
	-$(CROSS) crossings_bias_op design/bias/op.sp
	-$(CROSS) crossings_bias_startup design/bias/startup.sp
	-$(CROSS) crossings_input_buffer design/input_buffer/threshold.sp
	-$(CROSS) crossings_data_select design/data_select/select.sp
	-$(CROSS) crossings_steering design/steering/dc.sp
	-$(CROSS) crossings_loop_amp design/loop_amp/ac.sp
	-$(CROSS) crossings_gate_driver design/gate_driver/ac.sp
	-$(CROSS) crossings_sink design/sink/sink.sp
	-$(CROSS) crossings_iset1_loop --cells --param pin_cap=50p benches/iset1_loop.sp
	-$(CROSS) crossings_iset0_loop --cells --param pin_cap=50p benches/iset0_loop.sp
	-$(CROSS) crossings_loop --cells --param monitor_gain=0.16 --param state=1 benches/loop.sp
	-POST=track $(CROSS) crossings_track --cells benches/track.sp
	-$(CROSS) crossings_window design/window/thresholds.sp
	-POST=limit $(CROSS) crossings_limit --cells benches/limit.sp
	-POST=drive_weak $(CROSS) crossings_drive_weak --cells benches/drive_weak.sp
