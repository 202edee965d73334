PYTHON ?= python3
CELLS := hr_inv_2 hr_buf_4 hr_tie hr_tap hr_fill hr_cel2_1 hr_cel2k_1 hr_einvn_2
CELL ?= $(CELLS)
# Study cells, drawn and extracted beside the library to measure a rival order and kept out of it
STUDY_CELLS := hr_einvn_2_enable_next
# The kit's cells that the datasheets set beside ours, and the cells of the kit configurations, as each cell.toml names them
KIT_CELLS := sg13g2_inv_2 sg13g2_buf_4 sg13g2_tiehi sg13g2_tielo sg13g2_einvn_2 sg13g2_ebufn_2 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_xor2_1 sg13g2_inv_1 sg13g2_sighold
# The kit's cells that only the comparison table sets beside ours
COMPARE_KIT_CELLS := sg13g2_mux2_1
STAGE := tools/stage

.PHONY: all views gds lef extract liberty verilog docs datasheets block route study deps test test-built check signoff pending compare keeper clean

all: views datasheets block study compare

views: gds lef extract liberty verilog docs

DRAW = $(PYTHON) -m blotra.build $(CELL)
ABSTRACT = $(PYTHON) -m blotra.lef --site $(CELLS)
EXTRACT = signoff extract signoff/hr.toml $(CELLS) $(KIT_CELLS) $(COMPARE_KIT_CELLS)
CHARACTERISE = $(PYTHON) -m blotra.liberty $(CELLS)
KIT = $(PYTHON) -m blotra.kit $(CELLS)
MODELS = $(PYTHON) -m blotra.verilog $(CELLS)
# The block reads the committed LEF and Liberty and the cell GDS that the draw has just written. Its old outputs go
# first, so that a flow that fails or is stopped leaves no DEF or GDS for the spacing check to measure.
ROUTE = rm -rf build/block && $(PYTHON) -m blotra.template --tcl build/block/template.tcl --cells $(CELLS) && \
  { openroad -no_init -exit block/flow.tcl > build/block/flow.log 2>&1 || { tail -n 20 build/block/flow.log; exit 1; }; } && \
  grep -E "^(Design area|routing violations|flow runtime)" build/block/flow.log && \
  $(PYTHON) block/def2gds.py
BLOCK = $(ROUTE) && $(PYTHON) -m blotra.spacing
# A study cell's LEF goes to its own folder, since signoff's rebuilt check compares every LEF in build/lef with ours.
STUDY = $(PYTHON) -m blotra.build $(STUDY_CELLS) && $(PYTHON) -m blotra.lef --out build/study $(STUDY_CELLS) && \
  signoff extract signoff/study.toml $(STUDY_CELLS)
COMPARE = $(PYTHON) -m blotra.compare $(if $(WORKERS),--workers $(WORKERS))
KEEPER = $(PYTHON) -m blotra.sizing $(if $(WORKERS),--workers $(WORKERS)) && $(PYTHON) tools/keeper_plot.py build/keeper doc/keeper.png
DOCUMENTS = $(PYTHON) -m blotra.template --doc build/doc/template.md && $(PYTHON) -m blotra.datasheet $(CELLS)

gds:
	$(DRAW)

lef: gds
	$(ABSTRACT)

extract: lef
	$(EXTRACT)

# blotra.kit reads the kit's functions with liberty-parser, which deps installs.
liberty: deps extract
	$(CHARACTERISE)
	$(KIT)

verilog: liberty
	$(MODELS)

docs: verilog
	$(DOCUMENTS)

# Datasheets with their layout pictures, which are committed beside them in doc/datasheets
datasheets: docs
	$(PYTHON) -m blotra.datasheet --pictures $(CELLS)

block: gds
	@sh -c '$(BLOCK)'

study: gds
	@sh -c '$(STUDY)'

# The block from the cell GDS already drawn, without the lane check, for a planted fault in the placement
route:
	@sh -c '$(ROUTE)'

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests --ignore=tests/built

# Hand calculations against the figures that the build has just made
test-built: deps
	$(PYTHON) -m pytest -q tests/built

signoff:
	signoff run signoff/hr.toml

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

check:
	@$(STAGE) "unit tests" $(MAKE) --no-print-directory test
	@$(STAGE) "cells and LEF" sh -c '$(DRAW) && $(ABSTRACT)'
	@$(STAGE) "extraction" $(EXTRACT)
	@$(STAGE) "characterisation" $(CHARACTERISE)
	@$(STAGE) "kit cells" $(KIT)
	@$(STAGE) "Verilog and documents" sh -c '$(MODELS) && $(DOCUMENTS)'
	@$(STAGE) "block" sh -c '$(BLOCK)'
	@$(STAGE) "study cells" sh -c '$(STUDY)'
	@$(STAGE) "hand calculations" $(MAKE) --no-print-directory test-built
	@$(STAGE) "signoff" $(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

# The comparison table reads the figures and layouts that make writes, and is not part of the check.
compare: deps
	@$(STAGE) "extraction" $(EXTRACT)
	@$(STAGE) "comparison" $(COMPARE)

# The keeper sizing study sweeps the keeper of hr_cel2k_1 on its circuit with the extracted wiring of XB, and is not
# part of the check.
keeper: deps extract
	@$(STAGE) "keeper sizing" sh -c '$(KEEPER)'

clean:
	rm -rf build
