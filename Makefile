# ======================================================================
# Makefile   librampcell build and test
# ======================================================================

PYTHON      ?= python3
JOBS        ?= 4
CELLS        = $(basename $(notdir $(wildcard cells/*.toml)))
# The tree's own package is run, never an installed copy, so that a
# fault planted in a copy of the project is what gets built.
LIBRAMPCELL  = PYTHONPATH=$(CURDIR) $(PYTHON) -m librampcell

.PHONY: all views extract characterise models cell cases update-views test pytest signoff clean

all: views extract characterise models

views:
	@start=$$(date +%s); $(LIBRAMPCELL) build && echo "views took $$(( $$(date +%s) - start )) s"

extract: views
	signoff extract signoff/rampcell.toml $(CELLS) -j $(JOBS) --out build/extract --to build/extracted

characterise: extract
	@start=$$(date +%s); $(LIBRAMPCELL) characterise -j $(JOBS) && \
	echo "characterisation took $$(( $$(date +%s) - start )) s"

models: characterise
	$(LIBRAMPCELL) models

# One cell only, for faults and quick edits: make cell CELL=rc_tginv0_1.
# Its Verilog and Liberty take the characterisation already in build/.
cell:
	$(LIBRAMPCELL) build $(CELL)
	$(LIBRAMPCELL) models

# Layout cases of the router, judged by their own scratch configuration
CASES = case_dff16 case_dogleg case_alone case_gate_vss case_pcb_source case_stage90

cases: views
	$(LIBRAMPCELL) build --cells tests/cases/layout --out build/cases $(CASES)
	signoff run tests/cases/layout/scratch.toml --only drc,lvs

# Copy the built LEF, Verilog and Liberty over the committed ones
update-views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/

test: pytest signoff

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q && echo "pytest took $$(( $$(date +%s) - start )) s"

signoff:
	@start=$$(date +%s); signoff run signoff/rampcell.toml; status=$$?; \
	echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
