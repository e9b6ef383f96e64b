# hodretimer receive lane

PYTHON ?= python3
BUILD := build
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE := 1
# numpy's maths library stays on one thread, as every bench runs on one core
export OPENBLAS_NUM_THREADS := 1

include harness/harness.mk

.PHONY: all setup headers tables tables-commit layout fingers-check lane logic flow test unit signoff handoff handoff-fast crossed crossings decoupling quadrants mismatch mismatch-gain channel wiring clean

all: setup headers tables harness layout

# Install the Python packages where this interpreter lacks one
setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, gdstk" 2>/dev/null || { \
		echo "install the Python packages of requirements.txt"; \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt; }

headers: setup
	$(PYTHON) characterization/headers.py --out $(BUILD)/headers

# Tables are rebuilt beside the committed ones, and signoff compares the two.
tables: headers
	$(PYTHON) characterization/sweep.py --header-dir $(BUILD)/headers --out $(BUILD)/characterization \
		--tables $(BUILD)/characterization/tables --corners tt,ss_hot,ss_cold,ff_hot,ff_cold

tables-commit: tables
	cp $(BUILD)/characterization/tables/*.csv characterization/tables/

# Drawn equaliser: GDS and its extraction into build/, its picture into doc/plots/
layout: setup
	$(PYTHON) layout/equalizer.py --out $(BUILD)/layout --png doc/plots/equalizer_layout.png
	signoff extract layout/extract.toml equalizer
	$(PYTHON) layout/fingers.py $(BUILD)/extracted/equalizer.spice $(BUILD)/extracted/equalizer_merged.spice
	$(PYTHON) layout/fingers.py --diodes-only $(BUILD)/extracted/equalizer.spice $(BUILD)/extracted/equalizer_asdrawn.spice
	$(PYTHON) layout/net_capacitance.py $(BUILD)/extracted/equalizer_merged.spice

# Merged fingers against Magic's raw netlist, operating points at tt and ff_hot (about 18 CPU s)
fingers-check: headers layout
	$(PYTHON) benches/fingers_check.py --corners tt,ff_hot --header-dir $(BUILD)/headers --out $(BUILD)/fingers_check

channel: setup
	$(PYTHON) benches/channel_check.py $(BUILD)/channel --plot $(BUILD)/channel/channel_loss.png

lane: setup layout
	signoff sim signoff/rx.toml lane --corner $(CORNER)
	$(PYTHON) lane/plot_eye.py $(BUILD)/signoff/rx.sim.lane/spec/lane/$(CORNER) doc/plots/eye_$(CORNER).png

logic: setup
	$(PYTHON) benches/logic_bench.py

# Lane logic through the OpenROAD flow, with its picture in doc/plots
flow: setup
	$(PYTHON) flow/flow.py --out $(BUILD)/flow --png doc/plots/logic_layout.png

# Hand-offs at the slow corners and tt, and at the fast corners where hold is tightest (DR12), outside CI
HANDOFF_CORNERS ?= ss_hot ss_cold tt
handoff: headers
	$(PYTHON) benches/handoff.py --corners $(HANDOFF_CORNERS) --header-dir $(BUILD)/headers --out $(BUILD)/handoff

handoff-fast: headers
	$(PYTHON) benches/handoff.py --corners ff_hot ff_cold --header-dir $(BUILD)/headers --out $(BUILD)/handoff_fast

# Crossed corners of the supply, temperature and passives, outside CI
crossed: setup layout
	$(PYTHON) characterization/headers.py --limits benches/crossed/crossed.toml --out $(BUILD)/crossed/headers
	signoff sim benches/crossed/crossed.toml equalizer --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high -j 2 --out $(BUILD)/crossed/equalizer
	signoff sim benches/crossed/crossed.toml slicer --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --samples 4 -j 2 --out $(BUILD)/crossed/slicer
	$(PYTHON) benches/handoff.py --corners ss_cold_hv ff_hot_lv ss_rc_low ff_rc_high --header-dir $(BUILD)/crossed/headers --out $(BUILD)/crossed/handoff

# Equaliser crossings at full and a quarter of the swing, each path alone (IR4), outside CI
crossings: setup layout
	signoff sim benches/crossing/crossing.toml crossings --corner ss_cold -j 1 --out $(BUILD)/crossings

# Lane with the decoupling 20 % smaller and larger (DR4), outside CI
# signoff's exit status also counts rows outside their limits, so the report judges each run's own log.
DECAP_SCALES ?= 0.8,1.2
decoupling: setup layout
	-signoff sim signoff/rx.toml lane --corner $(CORNER) --at decap_scale=$(DECAP_SCALES) -j 2 --out $(BUILD)/decoupling
	$(PYTHON) benches/decoupling.py $(BUILD)/decoupling --corner $(CORNER) --scales $(DECAP_SCALES)

# Interpolator code stepped across its quadrant boundaries with the divider and deserializers attached (DR10), outside CI
QUADRANT_CORNERS ?= ss_cold ff_cold
quadrants: headers
	$(PYTHON) benches/quadrants.py --corners $(QUADRANT_CORNERS) --header-dir $(BUILD)/headers --out $(BUILD)/quadrants
# Equaliser and data slicer mismatch run trimmed by the logic (DR9), outside CI
# signoff's exit status also counts the runs that failed, so the report judges each sample's own log.
MISMATCH_SAMPLES ?= 10
mismatch: setup
	-signoff sim benches/mismatch/mismatch.toml mismatch --corner tt,ss_cold --samples $(MISMATCH_SAMPLES) -j 2 --out $(BUILD)/mismatch
	$(PYTHON) benches/mismatch_report.py $(BUILD)/mismatch --corners tt,ss_cold --samples $(MISMATCH_SAMPLES)

# Gain calibration over 50 mismatch dies at tt and ss_cold, outside CI (ER4); seed k draws the same die at both
# corners. signoff's exit status counts the rows, so the report judges the figures itself.
GAIN_DIES ?= 50
GAIN_JOBS ?= 2
mismatch-gain: setup layout
	-signoff sim signoff/equalizer.toml equalizer_cal --corner tt,ss_cold --samples $(GAIN_DIES) -j $(GAIN_JOBS) --out $(BUILD)/mismatch_gain
	$(PYTHON) benches/mismatch_gain.py $(BUILD)/mismatch_gain/spec/values.csv --corners tt,ss_cold --dies $(GAIN_DIES)

# Equaliser with its wiring's resistance against capacitance only, fingers as drawn, at the reset gain code and
# after each netlist's own gain calibration, outside CI (ER1)
# signoff's exit status also counts the boost row, so the report judges each run's own log.
WIRING_CORNERS ?= tt,ff_hot
WIRING_JOBS ?= 2
wiring: setup layout
	signoff extract layout/extract_rc.toml equalizer --to $(BUILD)/extracted_rc
	$(PYTHON) layout/fingers.py --diodes-only $(BUILD)/extracted_rc/equalizer.spice $(BUILD)/extracted_rc/equalizer_asdrawn.spice
	-signoff sim signoff/equalizer_rc.toml equalizer supply equalizer_cal --corner $(WIRING_CORNERS) -j $(WIRING_JOBS) --out $(BUILD)/wiring/rc
	-signoff sim signoff/equalizer_c.toml equalizer equalizer_cal --corner $(WIRING_CORNERS) -j $(WIRING_JOBS) --out $(BUILD)/wiring/c
	$(PYTHON) benches/wiring_report.py $(BUILD)/wiring --corners $(WIRING_CORNERS)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/equalizer.toml
	signoff run signoff/rx.toml

test: all channel fingers-check unit signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
