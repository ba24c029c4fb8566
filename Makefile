# cacwin views and checks
VENV = .venv
PYTHON = $(VENV)/bin/python
DESCRIPTION ?= designs/filter_cell.toml
CONFIG ?= signoff/filter_cell.toml
SIZES := $(sort $(basename $(notdir $(wildcard tests/cases/sizes/*.toml))))

# Studies: mismatch samples per sampled row, and the cores that each signoff sim may use
SAMPLES ?= 300
JOBS ?= 2

# Commit at the start of a run, marked with a plus when a tracked file differs from it
STARTED := $(shell git rev-parse HEAD 2>/dev/null)$(shell git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && echo +)

# Sign-off's own builds call python, which must be the environment's
RUN := PATH="$(abspath $(VENV))/bin:$$PATH"

# The environment is made only when PYTHON is its interpreter
ENVIRONMENT := $(filter $(VENV)/bin/python,$(PYTHON))

.PHONY: all views sizes test unit typecheck signoff signoff-sizes mc crossings sweeps datasheet clean

all: views

# Make the virtual environment with the package and its test tools when it is missing
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e ".[test]"

views: $(ENVIRONMENT)
	$(PYTHON) -m cacwin build $(DESCRIPTION)

unit: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

typecheck: $(ENVIRONMENT)
	$(PYTHON) -m mypy --strict cacwin

signoff: views
	$(RUN) signoff run $(CONFIG)
	$(PYTHON) -m cacwin.studies.record build/runs/signoff.json --command "make signoff" \
		--output build/signoff/filter_cell/report.json --commit "$(STARTED)"

# Add the plotting library to the environment
$(VENV)/.plot: $(ENVIRONMENT)
	$(PYTHON) -m pip install --quiet -e ".[plot]"
	touch $@

# Run the sampled rows with more seeds, and write doc/mismatch.rst
mc: views $(VENV)/.plot
	$(RUN) signoff sim $(CONFIG) pattern window comparator --samples $(SAMPLES) -j $(JOBS) --out build/mc
	$(PYTHON) -m cacwin.studies.record build/runs/mc.json --command "make mc SAMPLES=$(SAMPLES)" \
		--output build/mc/spec/values.csv --commit "$(STARTED)"
	$(PYTHON) -m cacwin.studies.mismatch

# Run the shortest benches at the crossings of the operating ranges, and write doc/crossings.rst
crossings: views
	$(RUN) $(PYTHON) -m cacwin.studies.crossings run -j $(JOBS)
	$(PYTHON) -m cacwin.studies.crossings write

# Write doc/filter_cell.rst from the last sign-off run and the committed studies
datasheet: $(ENVIRONMENT)
	$(PYTHON) -m cacwin.studies.datasheet

# Build each size case and the committed description with its own cell names, and gather the views in one folder
sizes: $(ENVIRONMENT)
	rm -rf build/sizes
	for case in $(SIZES); do \
		$(PYTHON) -m cacwin build tests/cases/sizes/$$case.toml --out build/sizes/$$case --suffix _$$case || exit 1; \
	done
	$(PYTHON) -m cacwin build $(DESCRIPTION) --out build/sizes/committed --suffix _committed
	for view in spice gds lef; do \
		mkdir -p build/sizes/views/$$view && cp build/sizes/committed/$$view/* build/sizes/views/$$view/ || exit 1; \
		for case in $(SIZES); do cp build/sizes/$$case/$$view/*_$$case.* build/sizes/views/$$view/ || exit 1; done; \
	done

signoff-sizes: sizes
	$(RUN) signoff run signoff/sizes.toml

# Sweep the window, the comparator delay, the pattern and the mirror division on the extracted cell, and write doc/sweeps
sweeps: views $(VENV)/.plot
	$(RUN) $(PYTHON) -m cacwin.studies.sweeps --jobs $(JOBS)

test: unit typecheck views signoff signoff-sizes

clean:
	rm -rf build
