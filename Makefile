# rx16: 16 Gb/s NRZ receiver slice on ASAP7. `make lane` runs the transistor lane at the typical
# corner; `make test` runs the project's tests and the whole sign-off. Both set themselves up.
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_CONFIG := signoff/rx16.toml
export SPICE_USERINIT_DIR := $(CURDIR)/tools/spiceinit

.PHONY: setup lane model model-eye model-plot test pytest signoff channel plots clean

# Python packages the project imports (the EDA tools come with this kind of machine).
setup: build/.setup
build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# The transistor lane at one corner, outside the sign-off command: errors, bits, inner eye, energy.
lane: setup
	$(PYTHON) benches/lane.py --corner $(CORNER)

# The real-number model at one corner: its block runs, fit and parameters (MODEL_DIR), then the
# model alone with a lane run's codes and bits, its inner eye beside the lane's (LANE_JSON).
MODEL_DIR ?= build/model/$(CORNER)
LANE_JSON ?= build/lane/$(CORNER)/lane.json
model: setup
	$(PYTHON) benches/model_params.py --corner $(CORNER) --dir $(MODEL_DIR)

model-eye: setup
	$(PYTHON) benches/model_eye.py --params $(MODEL_DIR) --lane-json $(LANE_JSON)

# The model's pulse and eye beside the lane's (after model and model-eye; LANE_DIR as for plots).
model-plot: setup
	$(PYTHON) tools/plot_model.py $(MODEL_DIR) $(LANE_DIR) doc/model_$(CORNER).png

pytest: setup
	$(PYTHON) -m pytest -q tests

# The sign-off command runs every bench at its corners; only SIGNOFF PASS is signed off.
signoff: setup
	signoff run $(SIGNOFF_CONFIG)

test: pytest signoff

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
