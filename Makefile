PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN ?= tvws-rf-amp
DESIGNS := tvws-rf-amp
CORNER ?= tt
SAMPLES ?= 20

.PHONY: all venv tables table-check tables-benchmark netlist layout build signoff parasitics test unit clean
.PHONY: $(addprefix build-,$(DESIGNS)) $(addprefix signoff-,$(DESIGNS)) $(addprefix table-check-,$(DESIGNS))

all: signoff

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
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

# ONE DESIGN
$(addprefix build-,$(DESIGNS)): build-%: $(VENV)/installed
	$(BIN)/broadstep netlist specs/$*.toml
	$(BIN)/broadstep layout specs/$*.toml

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

# TESTS
unit: tables
	$(BIN)/pytest -q

test: unit
	@status=0; for design in $(DESIGNS); do \
		$(MAKE) --no-print-directory table-check-$$design || status=1; \
		$(MAKE) --no-print-directory signoff-$$design || status=1; \
	done; exit $$status

clean:
	rm -rf build
