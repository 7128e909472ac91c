SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(ROOT)/$(VENV)/bin/python3

# benches call python3, which must be the one with the packages
export PATH := $(ROOT)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv gmid layout extracted pictures main test clean design gate_top gate_ac loop_amp_ac steering_run pin_step startup_100us startup_1ms startup_anode_length bias_runs drive_hold bias_previous crossings cpd_min plots limit_edge_attempts ceiling_attempts datasheet_table window_regulation window_regulation_attempts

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
	$(PYTHON) -m portlase.plot prbs7 $(BUILD)/main $(BUILD)/main/prbs7_tt.png

# design runs outside the sign-off rows, recorded in design/results
design: gate_top gate_ac loop_amp_ac steering_run pin_step startup_100us startup_1ms bias_runs drive_hold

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

# the bias block alone: operating point, start-up ramps, the bias_good threshold, output compliance
bias_runs: venv
	TARGET=$@ design/record.sh bias_op design/bias/op.sp
	TARGET=$@ design/record.sh bias_startup design/bias/startup.sp
	TARGET=$@ design/record.sh bias_good_threshold design/bias/good_threshold.sp
	TARGET=$@ design/record.sh bias_compliance design/bias/compliance.sp

# drive_hold alone: its thresholds, the pd clamp while held, and the release
drive_hold: venv
	design/record.sh drive_hold design/drive_hold/hold.sp

# the restart and sweep benches on the bias block of commit 469d921, whose start-up only a supply edge
# triggers, with the ib_hold output added; it has no bias_good, so a resistor to vss gives the port a node
PREVIOUS_BIAS := $(BUILD)/design/bias_previous
bias_previous: all
	mkdir -p $(PREVIOUS_BIAS)
	git show 469d921:spice/bias.spice | sed -e '1s/$$/ ib_hold bias_good/' \
	    -e '/^xcas_window /a xout_hold ohold pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2\nxcas_hold ib_hold cgate ohold vdd sg13_hv_pmos w=40u l=1u ng=2' \
	    -e 's/^\.ends bias$$/rgood bias_good vss 1meg\n.ends bias/' > $(PREVIOUS_BIAS)/bias.spice
	for bench in bias_restart bias_sweep; do \
	    sed '1a .include $(PREVIOUS_BIAS)/bias.spice' benches/$$bench.sp > $(PREVIOUS_BIAS)/$$bench.sp; \
	done
	-POST=bias_restart TARGET=$@ design/record.sh bias_previous_restart $(PREVIOUS_BIAS)/bias_restart.sp
	-POST=bias_sweep TARGET=$@ design/record.sh bias_previous_sweep $(PREVIOUS_BIAS)/bias_sweep.sp

# the anode-up start-up bench at its sign-off length against a run 10 us longer, every corner and monitor gain
STARTUP_ANODE_GAINS := 0 0.03 0.08
startup_anode_length: all
	for gain in $(STARTUP_ANODE_GAINS); do \
	    POST=startup_anode TARGET=$@ design/record.sh startup_anode_$${gain}_15us --cells \
	        --param monitor_gain=$$gain benches/startup_anode.sp || exit 1; \
	    POST=startup_anode TARGET=$@ design/record.sh startup_anode_$${gain}_25us --cells \
	        --param monitor_gain=$$gain --param settle=25u benches/startup_anode.sp || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, once, recorded
CROSSINGS := cross_ss_cold_3v6 cross_ff_hot_3v0 cross_ss_fast_passives cross_ff_slow_passives
CROSS := TARGET=crossings CORNERS="$(CROSSINGS)" design/record.sh

crossings: all
	-$(CROSS) crossings_bias_op design/bias/op.sp
	-$(CROSS) crossings_bias_startup design/bias/startup.sp
	-$(CROSS) crossings_bias_good_threshold design/bias/good_threshold.sp
	-POST=bias_restart $(CROSS) crossings_bias_restart --cells benches/bias_restart.sp
	-POST=bias_sweep $(CROSS) crossings_bias_sweep --cells benches/bias_sweep.sp
	-$(CROSS) crossings_drive_hold design/drive_hold/hold.sp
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

# the sequencer through the stock ORFS flow, then its route violations and worst slack
.PHONY: sequencer_flow
sequencer_flow:
	flow/run.sh run
	python3 -m portlase.flow_report $(BUILD)/flow/run

# sequencer logic in Icarus: the cases around the model under cocotb, and the reset test
.PHONY: sequencer_bench sequencer_reset
sequencer_bench: venv
	$(PYTHON) -m portlase.sequencer_bench cases

sequencer_reset: venv
	$(PYTHON) -m portlase.sequencer_bench reset

# smallest CPD that keeps the loop's phase margin, worst state and monitor gain, for the datasheet
CPD_VALUES := 180p 160p 140p 120p 100p
cpd_min: all
	for cpd in $(CPD_VALUES); do \
	    TARGET=cpd_min design/record.sh cpd_min_$$cpd --cells --param cpd_board=$$cpd \
	        --param monitor_gain=0.16 --param state=1 benches/loop.sp || exit 1; \
	done

# datasheet plots: PRBS7 at tt, the worst loop gain and the start-up on the extracted core, the test sequence
SIM_RUNS := $(BUILD)/signoff/portlase.sim
plots: main extracted
	cp $(BUILD)/main/prbs7_tt.png doc/prbs7_tt.png
	signoff sim signoff/portlase.toml loop --corner tt
	$(PYTHON) -m portlase.plot loop $(SIM_RUNS).loop/spec/loop/tt_monitor_gain_0.16_state_1 doc/loop_gain_tt.png
	signoff sim signoff/portlase.toml startup --corner ss_hot
	$(PYTHON) -m portlase.plot startup $(SIM_RUNS).startup/spec/startup/ss_hot doc/startup_ss_hot.png
	design/run_deck.sh --cells design/runs/test_sequence.sp tt $(BUILD)/plots/test
	$(PYTHON) -m portlase.plot test $(BUILD)/plots/test doc/test_sequence_tt.png


# loop model: parameters from the block decks of benches/model at the four corners with the
# drawn core extracted, then its long-run predictions from the committed parameter files
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
.PHONY: model_parameters model_prbs
model_parameters: all extracted
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m portlase.model_blocks $$corner || exit 1; \
	done
	$(PYTHON) -m portlase.model_predict parameters design/results/model_parameters.txt

model_prbs: venv
	$(PYTHON) -m portlase.model_predict prbs design/results/model_prbs.txt

# the three designs of the drive limit run against a weak laser's '1' edge, the records of peak_weak_edge
limit_edge_attempts: all
	for attempt in 1 2 3; do design/drive_limit/edge_attempts.sh $$attempt || exit 1; done

# the three designs of a ceiling on the follower input, the same edges and the limit bench, two corners at a time
ceiling_attempts: all
	for attempt in 1 2 3; do design/ceiling/attempts.sh $$attempt || exit 1; done

# the window's thresholds and sweeps, and the production test of both in-range lasers against its pd threshold
window_regulation: all
	TARGET=window_regulation design/record.sh window_thresholds design/window/thresholds.sp
	TARGET=window_regulation design/record.sh window_sweep design/window/sweep.sp
	TARGET=window_regulation design/record.sh window_start design/window/start_out.sp
	for eta in 0.08 0.16; do \
	    TARGET=window_regulation design/record.sh test_regulation_$$eta --cells --param monitor_gain=$$eta \
	        design/runs/test_regulation.sp || exit 1; \
	done

# the designs of the out-of-regulation decision that failed
window_regulation_attempts: all
	for attempt in 0 1 2 3; do design/window/regulation_attempts.sh $$attempt || exit 1; done

# the datasheet's characteristics from the last signoff run of portlase
datasheet_table: venv
	$(PYTHON) -m portlase.datasheet $(BUILD)/signoff/portlase/spec/values.csv "signoff run signoff/portlase.toml" > doc/characteristics.rst
