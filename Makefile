# ======================================================================
# Makefile   librampcell build and test
# ======================================================================

PYTHON      ?= python3
# The tree's own package is run, never an installed copy, so that a
# fault planted in a copy of the project is what gets built.
LIBRAMPCELL  = PYTHONPATH=$(CURDIR) $(PYTHON) -m librampcell

.PHONY: all views cell update-views test pytest signoff clean

all: views

views:
	@start=$$(date +%s); $(LIBRAMPCELL) build && echo "views took $$(( $$(date +%s) - start )) s"

# One cell only, for faults and quick edits: make cell CELL=rc_tginv0_1
cell:
	$(LIBRAMPCELL) build $(CELL)

# Copy the built LEF, Verilog and Liberty over the committed ones
update-views: views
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
