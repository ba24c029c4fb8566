# cacwin views and checks
PYTHON ?= python
DESCRIPTION ?= designs/filter_cell.toml
CONFIG ?= signoff/filter_cell.toml

.PHONY: all views test unit typecheck signoff clean

all: views

views:
	$(PYTHON) -m cacwin build $(DESCRIPTION)

unit:
	$(PYTHON) -m pytest -q

typecheck:
	$(PYTHON) -m mypy --strict cacwin

signoff: views
	signoff run $(CONFIG)

test: unit typecheck views signoff

clean:
	rm -rf build
