# swaplane
CORNER ?= tt
PYTHON ?= python3
LENGTH_MM ?= 20
JOBS ?= 4
BUILD := build

DECKS := clk_rx pad_esd sst_driver ser8to4 des4to8 des4to8_hold des4to8_start clk_buf sampler rx_front din_kickback

TOOLS := ngspice iverilog yosys verilator make
SETUP := $(BUILD)/setup.done

.PHONY: setup lane model ring ring-step ring-crossed crossed tx mux benches eye bathtub channel test clean

# Check the tools and the kit, then install the Python packages once
setup: $(SETUP)

$(SETUP): requirements.txt
	@echo "setup: checking $(TOOLS) and the kit under PDK_ROOT"
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
		echo "setup: missing tools:$$missing (on Debian: apt-get install$$missing)" >&2; exit 1; fi
	@if [ -z "$$PDK_ROOT" ]; then echo "setup: PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ]; then \
		echo "setup: no ngspice models of the IHP SG13G2 kit under $$PDK_ROOT/ihp-sg13g2" >&2; exit 1; fi
	@echo "setup: installing the Python packages of requirements.txt"
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	$(PYTHON) -c "import numpy, scipy, skrf, matplotlib, cocotb, cocotb_tools.runner, pytest"
	@mkdir -p $(BUILD) && touch $@
	@echo "setup: done"

lane: $(SETUP)
	$(PYTHON) -m benches.signoff_bench lane --corner $(CORNER) --folder $(BUILD)/lane/$(CORNER)
	$(PYTHON) -m model.plots $(BUILD)/lane/$(CORNER)/lane/eye.npz $(BUILD)/lane/$(CORNER)/eye.png \
		--title "sampler input, transistor lane at $(CORNER)" --made-by "make lane CORNER=$(CORNER)"

model: $(SETUP)
	$(PYTHON) -m benches.signoff_bench model --card $(if $(filter no,$(CUT)),--no-cut) --corner $(CORNER) \
		--folder $(BUILD)/model/$(CORNER) --jobs $(JOBS)
	$(PYTHON) -m model.eye $(BUILD)/model/$(CORNER)/bathtub.npz $(BUILD)/model/$(CORNER)/bathtub.png \
		--made-by "make model CORNER=$(CORNER)"

ring: $(SETUP)
	$(PYTHON) -m benches.ring --corner $(CORNER) --jobs 4

STEP ?= table
FREE_CLOCK ?= running
STEP_AT ?=
JOBS_STEP ?= 2

CROSSED ?= ss_cold ff_hot_low ss_res_bcs ff_res_wcs sf fs sf_cold sf_hot fs_cold fs_hot

ring-crossed: $(SETUP)
	for corner in $(CROSSED); do $(PYTHON) -m benches.ring_crossed --corner $$corner --jobs 2 || exit 1; done

# run every block bench at every crossed corner, and list the runs that failed at the end
crossed: $(SETUP)
	@failed=""; for corner in $(CROSSED); do \
		for deck in $(DECKS); do \
			echo "== $$deck at $$corner"; \
			$(PYTHON) -m benches.spice benches/$$deck.sp --corner $$corner --folder $(BUILD)/runs/$$deck/$$corner \
				|| failed="$$failed $$deck@$$corner"; \
		done; \
		for bench in mux tx; do \
			echo "== $$bench at $$corner"; \
			$(PYTHON) -m benches.$$bench --corner $$corner --folder $(BUILD)/runs/$$bench/$$corner \
				|| failed="$$failed $$bench@$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed: failed runs:$$failed" >&2; exit 1; fi; echo "crossed: every run ended"

# check the step at every process corner, or at CORNER alone when STEP_AT gives its anchors
STEP_CORNERS ?= tt ss ff

ring-step: $(SETUP)
	for corner in $(if $(STEP_AT),$(CORNER),$(STEP_CORNERS)); do \
		$(PYTHON) -m benches.ring --corner $$corner --jobs $(JOBS_STEP) --step-check $(STEP) --free-clock $(FREE_CLOCK) \
			$(if $(STEP_AT),--step-at $(STEP_AT)) --record doc/ring_step.md || exit 1; \
	done

tx: $(SETUP)
	$(PYTHON) -m benches.tx --corner $(CORNER)

mux: $(SETUP)
	$(PYTHON) -m benches.mux --corner $(CORNER)

benches: $(SETUP) mux
	set -e; for deck in $(DECKS); do \
		echo "== $$deck at $(CORNER)"; \
		$(PYTHON) -m benches.spice benches/$$deck.sp --corner $(CORNER) --folder $(BUILD)/runs/$$deck/$(CORNER); \
	done

eye: $(SETUP)
	$(PYTHON) -m model.plots $(BUILD)/lane/tt/lane/eye.npz doc/eye_tt.png \
		--title "sampler input, transistor lane at tt" --made-by "make eye"

bathtub: $(SETUP)
	$(PYTHON) -m model.eye $(BUILD)/model/tt/bathtub.npz doc/bathtub_tt.png --made-by "make bathtub"

channel: $(SETUP)
	$(PYTHON) -m model.channel --spice benches/channel_20mm.sp --length-mm $(LENGTH_MM) --plot doc/channel_loss.png \
		--made-by "make channel"

test: $(SETUP)
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf $(BUILD)

CARD ?= tests/cases/lane_card_hand.json

.PHONY: train logic logic-sweep

train: $(SETUP)
	$(PYTHON) -m benches.logic --train --card $(CARD) --folder $(BUILD)/train

logic: $(SETUP)
	$(PYTHON) -m benches.logic --card $(CARD) --folder $(BUILD)/logic

logic-sweep: $(SETUP)
	$(PYTHON) -m benches.logic --card $(CARD) --folder $(BUILD)/logic_sweep --eye-step 0.01 --only eye \
		--no-reset-test --record doc/logic_eye_sweep.md
