PYTHON ?= python3
CELLS := hr_inv_2 hr_buf_4 hr_tie hr_tap hr_fill
CELL ?= $(CELLS)
STAGE := tools/stage

.PHONY: all views gds lef docs deps test check signoff pending clean

all: views

views: gds lef docs

gds:
	$(PYTHON) -m blotra.build $(CELL)

lef: gds
	$(PYTHON) -m blotra.lef --site $(CELLS)

docs:
	$(PYTHON) -m blotra.template --doc build/doc/template.md

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/hr.toml

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

check:
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@$(STAGE) "cells and views" $(MAKE) --no-print-directory views
	@$(STAGE) "signoff" $(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
