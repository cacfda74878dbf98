XSCHEM ?= xschem
SCHEMATIC_DIR ?= cells
BUILD_DIR ?= build

# The kit's xschemrc sources its helpers from $PDK_ROOT/$PDK. Pin PDK to this kit, because a
# shell set up for another kit makes the rc stop early while xschem still exits 0.
export PDK := ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

comma := ,
empty :=
space := $(empty) $(empty)

# xschem runs that start together can fail, so netlists are made one at a time
.NOTPARALLEL:
.PHONY: venv netlist drawn clean test device-range typ bode mc yield crossings phase-sweep nearest layout lvs pex picture model-check model-sweep model-curves datasheet datasheet-runs
.DELETE_ON_ERROR:

# ENVIRONMENT
# The packages of requirements.txt go into .venv on first use, built by the first python3 on the
# caller's PATH. Its bin leads PATH for every recipe, so that signoff's python3 post scripts and
# command benches run in it too.
VENV = .venv
VENV_READY = $(VENV)/requirements.txt
CALLER_PATH := $(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))
export PATH := $(CURDIR)/$(VENV)/bin:$(CALLER_PATH)
PYTHON = $(CURDIR)/$(VENV)/bin/python3

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@echo "python3 -m venv --clear $(VENV)"
	@PATH='$(CALLER_PATH)' python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# NETLISTS
SCHEMATICS = $(wildcard $(SCHEMATIC_DIR)/*.sch)
NETLISTS = $(patsubst $(SCHEMATIC_DIR)/%.sch,$(BUILD_DIR)/%.spice,$(SCHEMATICS))

netlist: $(NETLISTS)
	@test -n "$(NETLISTS)" || { echo "no schematics in $(SCHEMATIC_DIR)" >&2; exit 1; }

# Create ~/.xschem first, because with a fresh HOME some runs exit 1 without a netlist.
# Keep stdout open (-r), because xschem otherwise closes it when redirected and the log is lost.
$(BUILD_DIR)/%.spice: $(SCHEMATIC_DIR)/%.sch
	@test -f "$(XSCHEMRC)" || { echo "IHP SG13G2 xschemrc not found, check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(BUILD_DIR) "$(HOME)/.xschem"
	@rm -f $@
	$(XSCHEM) -r -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o $(BUILD_DIR) -N $*.spice $< < /dev/null > $(BUILD_DIR)/$*.log 2>&1 \
		|| { cat $(BUILD_DIR)/$*.log >&2; echo "$<: xschem failed" >&2; exit 1; }
	@test -s $@ || { cat $(BUILD_DIR)/$*.log >&2; echo "$@: netlist missing or empty" >&2; exit 1; }
	@! grep -q -e 'Tcl_AppInit() error' -e 'Symbol not found' $(BUILD_DIR)/$*.log \
		|| { cat $(BUILD_DIR)/$*.log >&2; echo "$<: xschem reported an error" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing" >&2; exit 1; }
	@! grep -E -q '^X.* net[0-9]+( |$$)' $@ || { echo "$@: a net has no name, most likely a loose wire" >&2; exit 1; }

# clean keeps .venv, because it holds no build output and a new one downloads every package again
clean:
	rm -rf $(BUILD_DIR)

# CHECKS
JOBS ?= $(shell nproc)
CONFIGS = $(wildcard signoff/*.toml)

# drawn is a target, because DRAWN is set further down and would be empty here
test: venv netlist drawn device-range lvs
	$(PYTHON) -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

# Fingers and channels of every sg13_hv MOS within the 10 um that the kit's models cover
device-range: venv netlist drawn
	$(PYTHON) scripts/device_range.py $(NETLISTS) $(EXTRACTED)

# DESIGN RUNS
typ: venv netlist drawn
	signoff sim signoff/abalune.toml typ --corner tt

# CORNER picks the process, TEMP the temperature; supply and passives follow the
# project's corner of that process (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V).
BLOCK ?= integ
CORNER ?= tt
TEMP ?= 27
CORNER_NAME = $(if $(filter tt,$(CORNER)),tt,$(CORNER)_cold)

bode: venv netlist drawn
	signoff sim signoff/abalune.toml $(BLOCK) --corner $(CORNER_NAME) --at temp=$(TEMP)

# Fixed-seed mismatch set of every bench at typical and at each row's tightest corner
SEED ?= 1
SAMPLES ?= 30
mc: venv netlist drawn
	$(PYTHON) scripts/mc.py --samples $(SAMPLES) --seed $(SEED) --jobs $(JOBS)

# Code-map rows over many samples of three seeds that CI does not use (CI's is seed 0)
YIELD_SEEDS ?= 2,3,5
YIELD_SAMPLES ?= 100
yield: venv netlist drawn
	$(PYTHON) scripts/code_yield.py --seeds $(YIELD_SEEDS) --samples $(YIELD_SAMPLES) --jobs $(JOBS) \
		--record doc/data/yield.csv

# integ's phase error at codes 1 to 31 and the five corners
phase-sweep: venv netlist drawn
	$(PYTHON) scripts/phase_sweep.py --jobs $(JOBS)

# Every bench once at the crossings of supply, temperature and passives; typ is left out,
# because its rows are set at typical only
CROSSINGS = ss_cold_3v6,ff_hot_3v0,ss_bcs,ff_wcs
crossings: venv netlist drawn
	signoff sim runs/crossings.toml tune integ znode near5 hd3 start off skew \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD_DIR)/crossings

# The bracketed search for the code nearest 5 MHz beside the full search, at the five corners
# and over a fixed-seed mismatch set at typical and the corners nearest a tie
NEAREST_SEED ?= 5
nearest: venv netlist drawn
	signoff sim runs/nearest.toml nearest --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
		--samples 0 -j $(JOBS) --out $(BUILD_DIR)/nearest
	signoff sim runs/nearest.toml nearest --samples 20 --seed $(NEAREST_SEED) -j $(JOBS) \
		--out $(BUILD_DIR)/nearest_mc

# LAYOUT
# Magic runs the layout script in build/layout. A Tcl error there ends the script before the
# GDS is written, and Magic still exits 0, so the log and the GDS are both checked.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_DIR = $(BUILD_DIR)/layout
GDS = $(LAYOUT_DIR)/integ.gds
INTEG_LEAVES = $(addprefix $(BUILD_DIR)/,cccii_p.spice negres.spice r0bank_bp.spice rzero_bp.spice)
BENCH_CELLS = $(addprefix $(BUILD_DIR)/,bmirror.spice cccii_n.spice cccii_p.spice sfbuf.spice pdswitch.spice ringq.spice)
NETLISTS_OF = $(PYTHON) scripts/integ_netlists.py
EXTRACTED = $(BUILD_DIR)/integ_extracted.spice
DRAWN = $(EXTRACTED) $(BUILD_DIR)/integ_schematic.spice $(BUILD_DIR)/integ_loads.spice

layout: $(GDS)

drawn: $(DRAWN)

$(GDS): layout/integ.tcl scripts/extblock.py
	@test -f "$(MAGICRC)" || { echo "IHP SG13G2 magicrc not found, check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/*.ext $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/integ.tcl < /dev/null > magic.log 2>&1
	@! grep -i -e '^error' -e 'error parsing' $(LAYOUT_DIR)/magic.log || { echo "$@: Magic reported an error" >&2; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/magic.log >&2; echo "$@: no GDS written" >&2; exit 1; }
	klayout -zz -rd gds=$@ -r scripts/extblock.py

# A Tcl error in the well probe ends the script before the wells' nets are all written, and
# Magic still exits 0: the file is written afresh and its lines are counted against the
# layout's list of wells.
$(LAYOUT_DIR)/integ_magic.spice $(LAYOUT_DIR)/integ_lvs.spice $(LAYOUT_DIR)/integ_wellnets.txt &: $(GDS) layout/extract.tcl
	rm -f $(LAYOUT_DIR)/integ_wellnets.txt
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1
	@test -s $(LAYOUT_DIR)/integ_magic.spice -a -s $(LAYOUT_DIR)/integ_lvs.spice \
		|| { tail -20 $(LAYOUT_DIR)/extract.log >&2; echo "Magic wrote no netlist of integ" >&2; exit 1; }
	@test -f $(LAYOUT_DIR)/integ_wellnets.txt \
		&& test "$$(wc -l < $(LAYOUT_DIR)/integ_wellnets.txt)" -eq "$$(wc -l < $(LAYOUT_DIR)/integ_wells.txt)" \
		|| { tail -20 $(LAYOUT_DIR)/extract.log >&2; echo "Magic read the nets of not every isolated well" >&2; exit 1; }

$(BUILD_DIR)/integ_reference.spice $(BUILD_DIR)/integ_schematic.spice &: $(INTEG_LEAVES) spice/integ.spice scripts/integ_netlists.py | $(VENV_READY)
	$(NETLISTS_OF) reference -o $(BUILD_DIR)/integ_reference.spice
	$(NETLISTS_OF) schematic -o $(BUILD_DIR)/integ_schematic.spice

$(BUILD_DIR)/integ_loads.spice: $(BENCH_CELLS) scripts/integ_netlists.py | $(VENV_READY)
	$(NETLISTS_OF) loads -o $@

$(BUILD_DIR)/integ_extracted.spice: $(LAYOUT_DIR)/integ_magic.spice $(LAYOUT_DIR)/integ_wellnets.txt $(INTEG_LEAVES) spice/integ.spice scripts/integ_netlists.py | $(VENV_READY)
	$(NETLISTS_OF) extracted --magic $< --wells $(LAYOUT_DIR)/integ_wellnets.txt -o $@

# netgen on the kit's setup: Magic's extraction against the schematic without its isolated-well
# boxes, which signoff's own LVS cannot read. Any mismatch, property errors included, fails.
lvs: $(LAYOUT_DIR)/integ_lvs.ok

$(LAYOUT_DIR)/integ_lvs.ok: $(LAYOUT_DIR)/integ_lvs.spice $(BUILD_DIR)/integ_reference.spice layout/lvs_setup.tcl
	netgen -batch lvs "$(LAYOUT_DIR)/integ_lvs.spice integ" "$(BUILD_DIR)/integ_reference.spice integ" \
		layout/lvs_setup.tcl $(LAYOUT_DIR)/integ_lvs.out > $(LAYOUT_DIR)/netgen.log 2>&1
	@grep -q '^Final result: Circuits match uniquely\.$$' $(LAYOUT_DIR)/integ_lvs.out \
		&& ! grep -q 'Property errors' $(LAYOUT_DIR)/integ_lvs.out \
		|| { echo "integ: layout and schematic differ, see $(LAYOUT_DIR)/integ_lvs.out" >&2; exit 1; }
	@echo "integ: layout matches the schematic"
	@touch $@

pex: venv netlist lvs $(DRAWN)
	signoff sim signoff/abalune.toml integ --corner tt

picture: $(GDS)
	klayout -zz -rd gds=$(GDS) -rd png=doc/integ_layout.png -r scripts/layout_png.py

# MODEL
# The model bench compiles model/cccii.va with OpenVAF, fits its parameters to block runs at
# the corner and runs the model filter at 31 codes beside the transistor filter at 2, 8 and 18.
# MODEL_CORNER is a corner name of the configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot).
MODEL_CORNER ?= $(if $(filter-out tt ss ff,$(CORNER)),$(CORNER),$(CORNER_NAME))
MODEL_DIR = $(BUILD_DIR)/model_check

model-check: venv netlist drawn
	signoff sim signoff/abalune.toml model --corner $(MODEL_CORNER) --samples 0 --out $(MODEL_DIR)
	@$(PYTHON) scripts/model_bench.py --show $(MODEL_DIR)/spec/model/$(MODEL_CORNER)/tuning.csv

# The model against the transistor filter at all 31 codes, at typical and the two extremes
SWEEP_CORNERS = tt ff_cold ss_hot
model-sweep: venv netlist drawn
	signoff sim runs/model_sweep.toml model_sweep --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
		--samples 0 -j $(JOBS) --out $(BUILD_DIR)/model_sweep
	$(PYTHON) scripts/model_bench.py --by "make model-sweep" --collect doc/data/model_sweep.csv \
		$(foreach corner,$(SWEEP_CORNERS),$(BUILD_DIR)/model_sweep/spec/model_sweep/$(corner)/tuning.csv)

# The model's 31-code curve at the five corners, for the data sheet
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
model-curves: venv netlist drawn
	signoff sim signoff/abalune.toml model --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 -j $(JOBS) --out $(BUILD_DIR)/model_curves
	$(PYTHON) scripts/model_bench.py --by "make model-curves" --collect doc/data/tuning.csv \
		$(foreach corner,$(CORNERS),$(BUILD_DIR)/model_curves/spec/model/$(corner)/tuning.csv)

# DATA SHEET
# The runs write the records in doc/data, and the data sheet is drawn from those records alone.
datasheet-runs: venv netlist drawn
	$(PYTHON) scripts/datasheet_runs.py --jobs $(JOBS)

datasheet: venv
	$(PYTHON) scripts/datasheet.py
