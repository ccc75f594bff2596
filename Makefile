# lipfold-pga build and test

CONFIG := signoff/lipfold.toml
CORNER ?= tt_3v3_27
PYTHON ?= python3

GENERATED := cells/pga_ctrl.spice $(wildcard benches/include/*_stimulus.spice) $(wildcard benches/include/*_sequence.csv)

.PHONY: all packages build layout lvs pex layout-picture check-generated typ sim settle-schematic boost-sweep boost-sweep-plot model crossings offset pytest signoff plots datasheet pending test clean logic flow range-glitches

all: build

# Python packages
# pip installs requirements.txt into the interpreter that runs the scripts and the benches' post
# commands, once a clone, and the stamp records it. Nothing goes to HOME, so an empty one is fine.
PACKAGES := build/packages.stamp
packages: $(PACKAGES)
$(PACKAGES): requirements.txt
	@echo "Installing the Python packages of requirements.txt with pip"
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@)
	@touch $@

# Generated netlists and stimuli
build: $(PACKAGES)
	$(PYTHON) scripts/synth_pga_ctrl.py
	$(PYTHON) scripts/sequence_stimulus.py
	$(PYTHON) benches/range_glitches.py write

# Drawn core
# Magic runs the layout script and writes build/layout/ota_core.gds. A Tcl error leaves no GDS,
# so the target fails.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/ota_core.gds
layout: $(CORE_GDS)
$(CORE_GDS): $(wildcard layout/*.tcl) cells/ota_main.spice cells/boost_n.spice cells/boost_p.spice
	rm -f $@
	$(MAGIC) layout/ota_core.tcl </dev/null
	test -s $@

# Layout checks of the drawn core, and its extracted netlist
lvs: layout
	signoff run signoff/ota_core.toml --only drc,lvs

pex: layout
	signoff extract signoff/ota_core.toml ota_core

# Small picture of the drawn core for the documents
layout-picture: layout $(PACKAGES)
	$(PYTHON) scripts/layout_png.py $(CORE_GDS) doc/ota_core_layout.png

# Committed copies must equal what the generators write
check-generated: build
	@git diff --exit-code --stat -- $(GENERATED) || { echo "generated files differ from the committed ones"; exit 1; }
	@echo "generated files match the committed ones"

# Main job: the whole PGA at 27 C and 3.3 V in both ranges
# Every bench that instances ota_core simulates its extraction, so the GDS comes first.
typ: build layout
	signoff sim $(CONFIG) typ --corner tt_3v3_27 --out build/typ

# One bench at one corner, for example make sim BENCH=settle_g4 CORNER=ss_3v0_125
# Its own folder keeps the last whole run, which the datasheet reads.
sim: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim

# Settling of the three ranges on the schematic core, for the datasheet's comparison with the extracted core
# The revision is taken before the run and written after it, since signoff sim keeps none and wants
# an output folder of its own.
SETTLE_CORNERS ?= tt_3v3_27,ss_3v0_125,ss_3v0_m40,ff_3v6_m40
settle-schematic: build
	rm -rf build/settle_schematic
	revision=$$(git describe --always --dirty); \
	signoff sim $(CONFIG) settle_g4 settle_g1 settle_g16 --corner $(SETTLE_CORNERS) --schematic -j 2 --out build/settle_schematic && \
	echo $$revision > build/settle_schematic/revision.txt

# Settling and noise model at the four corners, each also at 125 C for the noise_g4 row, outside the
# whole run, and its page in doc/model.rst with doc/model_step.png
MODEL_CORNERS ?= tt_3v3_27,ss_3v0_125,ss_3v0_m40,ff_3v6_m40
MODEL_OUT ?= build/model
# signoff sim exits non-zero when a row misses, which the page then shows. The target fails only
# when a run printed no model figures, because the report then stops. The revision is taken
# before the run and written after it, since signoff wants an output folder of its own.
model: build layout
	rm -rf $(MODEL_OUT)
	revision=$$(git describe --always --dirty); \
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out $(MODEL_OUT) \
	  || echo "signoff sim found a missed row or a failed run, the report below tells which"; \
	echo $$revision > $(MODEL_OUT)/revision.txt
	$(PYTHON) scripts/model_report.py $(MODEL_OUT)

# Booster bias sweep at one corner, kept out of the whole run, for example make boost-sweep CORNER=ss_3v0_125
# One corner at a time, as the bench already runs two simulations at once. The sweep scales the
# booster devices inside the extracted core, and pole_zero then runs in a folder of its own, so
# that the sweep's nominal point can be set beside it. signoff stops at once on a corner that the
# configuration does not hold and names those it holds. signoff sim exits non-zero on a missed
# pole_zero row, which the comparison then shows, and the comparison fails when its figures are
# missing. The revision is taken before the runs, since signoff wants output folders of its own.
BOOST_SWEEP_OUT = build/boost_sweep/$(CORNER)
boost-sweep: build layout
	rm -rf $(BOOST_SWEEP_OUT)
	revision=$$(git describe --always --dirty); \
	signoff sim benches/boost_sweep.toml boost_sweep --corner $(CORNER) -j 1 --out $(BOOST_SWEEP_OUT)/sweep && \
	{ signoff sim $(CONFIG) pole_zero --corner $(CORNER) -j 1 --out $(BOOST_SWEEP_OUT)/pole_zero \
	  || echo "signoff sim of pole_zero found a missed row or a failed run, the comparison below tells which"; } && \
	echo $$revision > $(BOOST_SWEEP_OUT)/revision.txt
	$(PYTHON) benches/boost_sweep.py compare $(CORNER) $(BOOST_SWEEP_OUT)/sweep/spec/boost_sweep/$(CORNER)/boost_sweep.csv \
	  $(BOOST_SWEEP_OUT)/pole_zero/spec/values.csv $(BOOST_SWEEP_OUT)/revision.txt > $(BOOST_SWEEP_OUT)/boost_sweep.txt; \
	  status=$$?; cat $(BOOST_SWEEP_OUT)/boost_sweep.txt; exit $$status

# Settling against placement, from the tables in the booster bias sweep document
boost-sweep-plot: $(PACKAGES)
	$(PYTHON) scripts/boost_sweep_plot.py

# Shortest bench of each block at the crossing corners, outside the whole run
CROSSINGS_BENCHES ?= open_loop headroom pole_zero loop_g1 boost_loops cm_loop settle_g1 settle_g4 convert
CROSSINGS_CORNERS ?= ff_3v0_125,ss_bcs_3v0_125,ff_wcs_3v0_125
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 2
crossings: build layout
	signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)

# Input offset of the core alone, 40 fixed-seed samples on the extracted and the schematic core,
# each with the kit's whole mismatch model and with its area terms alone
OFFSET_OUT ?= build/offset
offset: layout
	signoff sim benches/offset.toml offset_core offset_core_area --corner tt_3v3_27 -j 2 --out $(OFFSET_OUT)/extracted
	signoff sim benches/offset.toml offset_core offset_core_area --corner tt_3v3_27 -j 2 --schematic --out $(OFFSET_OUT)/schematic

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Sign-off of the drawn core, then of the whole PGA
# The revision is taken before the runs and kept beside signoff's folders, which every run empties,
# for the datasheet. It is written once the whole PGA's run has ended, passed or not, and a run
# that stops before that leaves none.
TEST_REVISION := build/test_revision.txt
signoff: build layout
	rm -f $(TEST_REVISION)
	revision=$$(git describe --always --dirty); \
	signoff run signoff/ota_core.toml && \
	{ signoff run $(CONFIG); status=$$?; echo $$revision > $(TEST_REVISION); exit $$status; }

# Step and loop-gain plots from the last whole run
plots: $(PACKAGES)
	$(PYTHON) scripts/plots.py

# Datasheet from the last whole run, its revision and the schematic settling run
datasheet: $(PACKAGES)
	$(PYTHON) scripts/datasheet.py

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: check-generated pytest layout signoff pending

clean:
	rm -rf build

# Self-checking bench and reset test of the phase control, on its RTL and netlist
logic:
	signoff sim $(CONFIG) logic --corner tt_3v3_27 --out build/logic

# Phase control through the stock OpenROAD flow, with its slacks and route violations
flow:
	signoff sim $(CONFIG) flow --corner tt_3v3_27 --out build/flow

# Range-change pulses on the transistor-level phase control and its level shifters, one corner
range-glitches: build
	signoff sim $(CONFIG) range_glitches --corner $(or $(CORNER),tt_3v3_27) --out build/range_glitches
