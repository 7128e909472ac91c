SHELL := /bin/bash
ROOT := $(CURDIR)
BUILD := build
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all rtl gmid main test clean design gate_top gate_ac steering_run startup_slow

all: rtl

# test sequencer through vlnggen for d_cosim
rtl: $(BUILD)/rtl/sequencer_model.spice

$(BUILD)/rtl/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	rm -rf $(BUILD)/rtl && mkdir -p $(BUILD)/rtl
	cd $(BUILD)/rtl && ngspice vlnggen $(ROOT)/rtl/sequencer_cosim.v $(ROOT)/rtl/sequencer.sv > vlnggen.log 2>&1 < /dev/null
	test -f $@ || { tail -n 20 $(BUILD)/rtl/vlnggen.log; exit 1; }

$(BUILD)/rtl/sequencer_model.spice: $(BUILD)/rtl/sequencer_cosim.so
	echo '.model sequencer_logic d_cosim simulation="$(ROOT)/$<"' > $@

gmid:
	$(PYTHON) design/gmid/gmid.py

clean:
	rm -rf $(BUILD)

# unit tests of the measurements, then every sign-off configuration
test: all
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
