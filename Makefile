# rx16: 16 Gb/s NRZ receiver slice on ASAP7. `make lane` runs the transistor lane at the typical
# corner; `make test` runs the project's tests and the whole sign-off. Both set themselves up.
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_CONFIG := signoff/rx16.toml
export SPICE_USERINIT_DIR := $(CURDIR)/tools/spiceinit

.PHONY: setup lane budget test pytest signoff channel plots clean lint synth reset flow layout_plot

# Python packages the project imports (the EDA tools come with this kind of machine).
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# The transistor lane at one corner, outside the sign-off command: errors, bits, inner eye, energy.
lane: setup
	$(PYTHON) benches/lane.py --corner $(CORNER)

# The co-design budget at tt (SISIR and DFE taps against receiver capacitance) and its plot.
budget: setup
	$(PYTHON) benches/budget.py --plot doc/budget_tt.png

pytest: setup
	$(PYTHON) -m pytest -q tests

# The sign-off command runs every bench at its corners; only SIGNOFF PASS is signed off.
signoff: setup
	signoff run $(SIGNOFF_CONFIG)

test: pytest signoff

# The logic: Verilator's lint, Yosys synthesis with no latch, and the reset test (bench reset).
RTL_SRC ?= $(sort $(wildcard rtl/*.sv))
RTL_TOP ?= rx16_logic
lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SRC)

synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_slang $(RTL_SRC) --top $(RTL_TOP); synth -top $(RTL_TOP); select -assert-none t:$$*latch* t:$$*LATCH*; tee -q -o build/synth/stat.txt stat'
	@grep -E '^ +[0-9]+ +(cells|.*DFF.*)$$' build/synth/stat.txt

reset:
	$(PYTHON) benches/reset.py

# The logic's stock OpenROAD flow at 1 GHz in build/flow (bench flow), then its layout plot, the
# caption naming the run. The Python with the klayout module is the flow's own ($PYTHON_EXE).
flow:
	$(PYTHON) flow/run.py
PYTHON_EXE ?= python3
LAYOUT_CAPTION ?= rx16_logic routed by the stock OpenROAD flow (make flow), $(shell date -u +%Y-%m-%d)
layout_plot:
	$(PYTHON_EXE) flow/plot_layout.py build/flow doc/logic_layout.png "$(LAYOUT_CAPTION)"

# Generated files, with their generators.
channel: setup
	$(PYTHON) tools/channel_fit.py

# The eye at the data slicers' inputs from the last `make lane` (or LANE_DIR, e.g. a sign-off run's
# build/signoff/rx16/spec/lane/tt), and the channel's loss with its generator.
LANE_DIR ?= build/lane/$(CORNER)
plots: setup
	$(PYTHON) tools/plot_eye.py $(LANE_DIR) doc/eye_$(CORNER).png
	$(PYTHON) tools/channel_fit.py

clean:
	rm -rf build
