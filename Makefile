PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN ?= tvws-rf-amp
DESIGNS := tvws-rf-amp mixer-first-buffer
CORNER ?= tt
SAMPLES ?= 20

.PHONY: all venv tables table-check tables-benchmark size resize model-check netlist layout build signoff parasitics mc \
	tone-reference tone-candidates bench-cost \
	test unit clean perturbed-tables size-perturbed
.PHONY: $(addprefix build-,$(DESIGNS)) $(addprefix check-,$(DESIGNS)) $(addprefix size-perturbed-,$(DESIGNS)) $(addprefix signoff-,$(DESIGNS)) $(addprefix table-check-,$(DESIGNS)) \
	$(addprefix size-,$(DESIGNS)) $(addprefix resize-,$(DESIGNS)) $(addprefix model-check-,$(DESIGNS)) \
	bench-check $(addprefix bench-check-,$(DESIGNS)) ring-check ring-draw $(addprefix ring-check-,$(DESIGNS))

all: signoff

# ENVIRONMENT
# requirements.txt pins every package at one version, so a sizing does not move with the registry. The package
# itself goes in without dependencies and without build isolation, which would fetch the newest setuptools.
$(VENV)/installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(BIN)/python -m pip install --quiet --disable-pip-version-check --no-deps --no-build-isolation -e .
	$(BIN)/python -m pip check
	touch $@

venv: $(VENV)/installed

# DEVICE TABLES
TABLE_SOURCES := broadstep/tables.py broadstep/lookup.py broadstep/spice.py broadstep/templates/tables.sp.j2 broadstep/pdk.py

build/tables/built: specs/$(DESIGN).toml $(TABLE_SOURCES) $(VENV)/installed
	$(BIN)/broadstep tables specs/$(DESIGN).toml
	touch $@

tables: build/tables/built

$(addprefix table-check-,$(DESIGNS)): table-check-%: tables
	$(BIN)/broadstep table-check specs/$*.toml

table-check: table-check-$(DESIGN)

tables-benchmark: $(VENV)/installed
	$(BIN)/broadstep tables-benchmark specs/$(DESIGN).toml --corner $(CORNER) --samples $(SAMPLES)

# SIZING
# size-NAME sizes the block afresh and fails when the committed sizing differs from it, so the design that is
# drawn and signed off is always the optimiser's. resize-NAME writes the committed copy.
# $(call same-sizing,NAME,FOLDER,WHY) fails, saying why, when FOLDER holds another sizing than designs/NAME.
same-sizing = @for file in sizing.json sizing.md; do \
		cmp -s designs/$(1)/$$file $(2)/$$file || { echo "designs/$(1)/$$file differs from $(2)/$$file: $(3)" >&2; exit 1; }; \
	done

$(addprefix size-,$(DESIGNS)): size-%: tables
	$(BIN)/broadstep size specs/$*.toml --out build/$*/sizing
	$(call same-sizing,$*,build/$*/sizing,it is not what the optimiser writes (make resize-$*))

$(addprefix resize-,$(DESIGNS)): resize-%: tables
	$(BIN)/broadstep size specs/$*.toml

$(addprefix model-check-,$(DESIGNS)): model-check-%: tables
	$(BIN)/broadstep model-check specs/$*.toml

size: size-$(DESIGN)

resize: resize-$(DESIGN)

model-check: model-check-$(DESIGN)

# BENCH CHECK
$(addprefix bench-check-,$(DESIGNS)): bench-check-%: $(VENV)/installed
	$(BIN)/broadstep bench-check specs/$*.toml

bench-check: bench-check-$(DESIGN)

# ONE DESIGN
$(addprefix build-,$(DESIGNS)): build-%: size-%
	$(BIN)/broadstep netlist specs/$*.toml
	$(BIN)/broadstep layout specs/$*.toml
	$(BIN)/broadstep lef specs/$*.toml

$(addprefix signoff-,$(DESIGNS)): signoff-%: build-%
	signoff run signoff/$*.toml

netlist: $(VENV)/installed
	$(BIN)/broadstep netlist specs/$(DESIGN).toml

layout: $(VENV)/installed
	$(BIN)/broadstep layout specs/$(DESIGN).toml

build: build-$(DESIGN)

signoff: signoff-$(DESIGN)

# WIRE RESISTANCE STUDY
parasitics: build-$(DESIGN)
	signoff extract signoff/$(DESIGN).toml
	$(BIN)/broadstep parasitics specs/$(DESIGN).toml --corner $(CORNER)

# TWO-TONE STEP STUDY
# Outside CI: the references take hours of CPU on the RC netlist.
tone-reference tone-candidates: tone-%: build-$(DESIGN)
	signoff extract signoff/$(DESIGN).toml
	$(BIN)/broadstep tone-study specs/$(DESIGN).toml --set $*

bench-cost: build-$(DESIGN)
	signoff extract signoff/$(DESIGN).toml
	$(BIN)/broadstep bench-cost specs/$(DESIGN).toml --corner $(CORNER)

# MONTE CARLO
# signoff sim runs on every core unless told otherwise, so MC_JOBS holds it to two. The run has its own output
# folder because signoff empties and locks the folder of each run, and another sim of ac may be using the usual one.
MC_JOBS ?= 2
MC_OUT = build/signoff/$(DESIGN).mc
MC_SIM = $(strip signoff sim signoff/$(DESIGN).toml ac --corner tt --samples $(SAMPLES) -j $(MC_JOBS) --out $(MC_OUT) \
	$(if $(filter 1,$(SCHEMATIC)),--schematic))

# SAMPLES=N on the command line still takes precedence over this default of mc alone.
mc: SAMPLES = 300
mc: netlist $(if $(filter 1,$(SCHEMATIC)),,layout)
	$(MC_SIM)
	$(BIN)/broadstep mc-report specs/$(DESIGN).toml --values $(MC_OUT)/spec/values.csv --sim "$(MC_SIM)"

# GUARD RING
# The check reads the layout that the last build wrote. The draw is a score, not a gate, and CI does not run it.
$(addprefix ring-check-,$(DESIGNS)): ring-check-%: $(VENV)/installed
	$(BIN)/broadstep check-ring build/$*/gds/*.gds

ring-check: ring-check-$(DESIGN)

ring-draw: layout
	@[ -n "$(SEED)" ] && [ -n "$(COUNT)" ] || { echo "ring-draw needs SEED=N and COUNT=M" >&2; exit 1; }
	$(BIN)/broadstep ring-draw build/$(DESIGN)/gds/*.gds --seed $(SEED) --count $(COUNT)

# LEF
# views/NAME holds the committed copy, and signoff's rebuilt check fails when it differs from the LEF of the build.
.PHONY: lef lef-view $(addprefix lef-,$(DESIGNS)) $(addprefix lef-view-,$(DESIGNS))

$(addprefix lef-,$(DESIGNS)): lef-%: $(VENV)/installed
	$(BIN)/broadstep layout specs/$*.toml
	$(BIN)/broadstep lef specs/$*.toml

$(addprefix lef-view-,$(DESIGNS)): lef-view-%: lef-%
	mkdir -p views/$*
	cp build/$*/lef/*.lef views/$*/

lef: lef-$(DESIGN)

lef-view: lef-view-$(DESIGN)

# VERILOG-A
# veriloga-NAME writes and compiles the model of the design's last sign-off run. va-check-NAME checks it, and then
# the committed copy in views/NAME, against that run, so a stale model fails CI. Two extractions of one layout
# differ in the last digits, so the regenerated model is not compared byte for byte. veriloga-view-NAME writes the
# committed copy. RUN=FOLDER reads another run.
.PHONY: veriloga va-check veriloga-view $(addprefix veriloga-,$(DESIGNS)) $(addprefix va-check-,$(DESIGNS)) \
	$(addprefix veriloga-view-,$(DESIGNS))
VERILOGA_RUN = $(if $(RUN),--run $(RUN))

$(addprefix veriloga-,$(DESIGNS)): veriloga-%: $(VENV)/installed
	$(BIN)/broadstep veriloga specs/$*.toml $(VERILOGA_RUN)

$(addprefix va-check-,$(DESIGNS)): va-check-%: $(VENV)/installed
	$(BIN)/broadstep va-check specs/$*.toml $(VERILOGA_RUN)
	$(BIN)/broadstep va-check specs/$*.toml $(VERILOGA_RUN) --model views/$*/*.va

$(addprefix veriloga-view-,$(DESIGNS)): veriloga-view-%: $(VENV)/installed
	$(BIN)/broadstep veriloga specs/$*.toml $(VERILOGA_RUN)
	mkdir -p views/$*
	cp build/$*/veriloga/*.va views/$*/

veriloga: veriloga-$(DESIGN)

va-check: va-check-$(DESIGN)

veriloga-view: veriloga-view-$(DESIGN)

# SYMBOL
# symbol-NAME writes the xschem symbol and fails when the committed copy in views/NAME differs from it.
.PHONY: symbol symbol-view $(addprefix symbol-,$(DESIGNS)) $(addprefix symbol-view-,$(DESIGNS))

$(addprefix symbol-,$(DESIGNS)): symbol-%: $(VENV)/installed
	$(BIN)/broadstep symbol specs/$*.toml
	@for file in build/$*/symbol/*.sym; do \
		cmp -s views/$*/$${file##*/} $$file || { \
			echo "views/$*/$${file##*/} is not what broadstep symbol writes, see $$file (make symbol-view-$*)" >&2; \
			exit 1; }; \
	done

$(addprefix symbol-view-,$(DESIGNS)): symbol-view-%: $(VENV)/installed
	$(BIN)/broadstep symbol specs/$*.toml
	mkdir -p views/$*
	cp build/$*/symbol/*.sym views/$*/

symbol: symbol-$(DESIGN)

symbol-view: symbol-view-$(DESIGN)

# DATASHEET
# Run after make (a sign-off run of the design). The sweep extracts the layout of the last build afresh, and RUN=FOLDER
# names another sign-off run than build/signoff/NAME.
.PHONY: sweep datasheet

sweep: $(VENV)/installed
	signoff extract signoff/$(DESIGN).toml
	$(BIN)/broadstep sweep specs/$(DESIGN).toml

datasheet: sweep
	$(BIN)/broadstep datasheet specs/$(DESIGN).toml $(if $(RUN),--run $(RUN))

# PERTURBED TABLES
# Another host's BLAS kernels move the last bits of the model. Device tables scaled by a seeded relative 1e-12
# stand in for such a host here, and size-perturbed-NAME fails when the sizing moves with them.
PERTURB_SEED := 20261221
PERTURBED := build/tables-perturbed

$(PERTURBED)/built: build/tables/built tests/perturb_tables.py
	$(BIN)/python tests/perturb_tables.py build/tables $(PERTURBED) --seed $(PERTURB_SEED) --relative 1e-12
	touch $@

perturbed-tables: $(PERTURBED)/built

$(addprefix size-perturbed-,$(DESIGNS)): size-perturbed-%: $(PERTURBED)/built
	$(BIN)/broadstep size specs/$*.toml --tables $(PERTURBED) --out build/$*/sizing-perturbed
	$(call same-sizing,$*,build/$*/sizing-perturbed,the sizing moves with the last bits of the tables)

size-perturbed: size-perturbed-$(DESIGN)

# TESTS
# The designs are checked side by side, each on its own steps in order, and a failed step does not stop the rest.
JOBS ?= $(shell nproc)
CHECKS := size-perturbed table-check model-check bench-check signoff veriloga va-check ring-check symbol

unit: tables
	$(BIN)/pytest -q -n $(JOBS) --dist loadfile

$(addprefix check-,$(DESIGNS)): check-%: tables perturbed-tables
	@status=0; for step in $(CHECKS); do \
		$(MAKE) --no-print-directory $$step-$* || status=1; \
	done; exit $$status

test: unit perturbed-tables
	$(MAKE) --no-print-directory -j $(words $(DESIGNS)) --output-sync=target $(addprefix check-,$(DESIGNS))

clean:
	rm -rf build
