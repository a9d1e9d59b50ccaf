PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
DESIGN ?= tvws-rf-amp
DESIGNS := tvws-rf-amp
CORNER ?= tt

.PHONY: all venv netlist layout build signoff parasitics test unit clean
.PHONY: $(addprefix build-,$(DESIGNS)) $(addprefix signoff-,$(DESIGNS))

all: signoff

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/installed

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
unit: $(VENV)/installed
	$(BIN)/pytest -q

test: unit
	@status=0; for design in $(DESIGNS); do \
		$(MAKE) --no-print-directory signoff-$$design || status=1; \
	done; exit $$status

clean:
	rm -rf build
