MAKEFILE := $(lastword $(MAKEFILE_LIST))
PYTHON ?= python3
XSCHEM ?= xschem
SCHEMATIC_DIR ?= cells
BUILD_DIR ?= build

# The kit's xschemrc sources its helpers from $PDK_ROOT/$PDK. Pin PDK to this kit, because a
# shell set up for another kit makes the rc stop early while xschem still exits 0.
export PDK := ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

ENGINE := cells/schematic.py
TABLES ?= $(filter-out $(ENGINE),$(wildcard cells/*.py))
STAMP := $(BUILD_DIR)/schematics.stamp

# xschem runs that start together can fail, so netlists are made one at a time
.NOTPARALLEL:
.PHONY: netlist netlists clean test typ bode mc crossings phase-sweep layout pex model-check datasheet
.DELETE_ON_ERROR:

# SCHEMATICS
netlist: $(STAMP)
	@$(MAKE) --no-print-directory -f $(MAKEFILE) netlists

$(STAMP): $(ENGINE) $(TABLES)
	@test -n "$(TABLES)" || { echo "no cell tables in cells" >&2; exit 1; }
	$(PYTHON) $(ENGINE) -o $(SCHEMATIC_DIR) $(TABLES)
	@mkdir -p $(BUILD_DIR)
	@touch $@

# NETLISTS
# The schematic list is read again here, after the generator has run.
SCHEMATICS = $(wildcard $(SCHEMATIC_DIR)/*.sch)
NETLISTS = $(patsubst $(SCHEMATIC_DIR)/%.sch,$(BUILD_DIR)/%.spice,$(SCHEMATICS))

netlists: $(NETLISTS)
	@test -n "$(NETLISTS)" || { echo "no schematics in $(SCHEMATIC_DIR), try make clean" >&2; exit 1; }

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

clean:
	rm -rf $(BUILD_DIR)

# CHECKS
JOBS ?= $(shell nproc)
CONFIGS = $(wildcard signoff/*.toml)

test: netlist
	$(PYTHON) -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

# DESIGN RUNS
typ: netlist
	signoff sim signoff/abalune.toml typ --corner tt

# CORNER picks the process, TEMP the temperature; supply and passives follow the
# project's corner of that process (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V).
BLOCK ?= integ
CORNER ?= tt
TEMP ?= 27
CORNER_NAME = $(if $(filter tt,$(CORNER)),tt,$(CORNER)_cold)

bode: netlist
	signoff sim signoff/abalune.toml $(BLOCK) --corner $(CORNER_NAME) --at temp=$(TEMP)

# Fixed-seed mismatch set of every bench at typical and at each row's tightest corner
SEED ?= 1
SAMPLES ?= 30
mc: netlist
	$(PYTHON) scripts/mc.py --samples $(SAMPLES) --seed $(SEED) --jobs $(JOBS)

# integ's phase error at codes 1 to 31 and the five corners
phase-sweep: netlist
	$(PYTHON) scripts/phase_sweep.py --jobs $(JOBS)

# Every bench once at the crossings of supply, temperature and passives; typ is left out,
# because its rows are set at typical only
CROSSINGS = ss_cold_3v6,ff_hot_3v0,ss_bcs,ff_wcs
crossings: netlist
	signoff sim runs/crossings.toml tune integ znode near5 hd3 start \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD_DIR)/crossings

layout pex model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1
