# cacwin views and checks
VENV = .venv
PYTHON = $(VENV)/bin/python
DESCRIPTION ?= designs/filter_cell.toml
CONFIG ?= signoff/filter_cell.toml
SIZES := $(sort $(basename $(notdir $(wildcard tests/cases/sizes/*.toml))))

# Sign-off's own builds call python, which must be the environment's
RUN := PATH="$(abspath $(VENV))/bin:$$PATH"

# The environment is made only when PYTHON is its interpreter
ENVIRONMENT := $(filter $(VENV)/bin/python,$(PYTHON))

.PHONY: all views sizes test unit typecheck signoff signoff-sizes sweeps clean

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

# Sweep the window, the comparator delay and the pattern on the extracted cell, and write doc/sweeps
sweeps: views
	$(RUN) $(PYTHON) -m cacwin.studies.sweeps

test: unit typecheck views signoff signoff-sizes

clean:
	rm -rf build
