# ======================================================================
# Makefile   librampcell build and test
# ======================================================================

VENV         = .venv
INSTALLED    = $(VENV)/installed
PYTHON      ?= $(VENV)/bin/python
JOBS        ?= 4
CELLS        = $(basename $(notdir $(wildcard cells/*.toml)))
# The tree's own package is run, never an installed copy, so that a
# fault planted in a copy of the project is what gets built.
LIBRAMPCELL  = PYTHONPATH=$(CURDIR) $(PYTHON) -m librampcell

# Dependencies and test extra of pyproject.toml, one a line
REQUIREMENTS = import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
               print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")

.PHONY: all venv views extract characterise models cell cases update-views test pytest signoff clean

all: views extract characterise models

# ----------------------------------------------------------------------
# Virtual environment
# ----------------------------------------------------------------------

# The venv sees the system's site, where klayout is.  The project itself
# is not installed, because an editable install fetches setuptools and
# wheel, which the project never imports.
venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	@start=$$(date +%s); \
	python3 -m venv --system-site-packages $(VENV) && \
	$(VENV)/bin/python -c '$(REQUIREMENTS)' > $(VENV)/requirements.txt && \
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check --no-cache-dir -r $(VENV)/requirements.txt && \
	touch $@ && echo "venv took $$(( $$(date +%s) - start )) s"

# Make remakes an order-only stamp too when pyproject.toml is newer.
# Signoff's faults run make cell in a copy of the project, so make cell
# takes a venv that is there as it stands, whatever the file times.
VENV_MISSING = $(if $(wildcard $(INSTALLED)),,$(INSTALLED))

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

views: | $(INSTALLED)
	@start=$$(date +%s); $(LIBRAMPCELL) build && echo "views took $$(( $$(date +%s) - start )) s"

extract: views
	@start=$$(date +%s); \
	signoff extract signoff/rampcell.toml $(CELLS) -j $(JOBS) --out build/extract --to build/extracted && \
	echo "extract took $$(( $$(date +%s) - start )) s"

characterise: extract | $(INSTALLED)
	@start=$$(date +%s); $(LIBRAMPCELL) characterise -j $(JOBS) && \
	echo "characterisation took $$(( $$(date +%s) - start )) s"

models: characterise | $(INSTALLED)
	@start=$$(date +%s); $(LIBRAMPCELL) models && echo "models took $$(( $$(date +%s) - start )) s"

# One cell only, for faults and quick edits: make cell CELL=rc_tginv0_1.
# Its Verilog and Liberty take the characterisation already in build/.
cell: | $(VENV_MISSING)
	$(LIBRAMPCELL) build $(CELL)
	$(LIBRAMPCELL) models

# Copy the built LEF, Verilog and Liberty over the committed ones
update-views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/

# ----------------------------------------------------------------------
# Layout cases of the router
# ----------------------------------------------------------------------

CASES        = case_dff16 case_dff24 case_dff26 case_dogleg case_alone case_gate_vss case_pcb_source case_stage90
# Signoff exits 1 on a failure, but a failure that signoff/pending lists
# still ends in SIGNOFF PARTIAL with exit 0, so both checks must pass.
CASES_PASSED = ^SIGNOFF PARTIAL [^:]*: 2 passed; not run:

cases: views | $(INSTALLED)
	@start=$$(date +%s); \
	$(LIBRAMPCELL) build --cells tests/cases/layout --out build/cases $(CASES) || exit 1; \
	signoff run tests/cases/layout/scratch.toml --only drc,lvs > build/cases/signoff.txt 2>&1; \
	status=$$?; cat build/cases/signoff.txt; \
	echo "cases took $$(( $$(date +%s) - start )) s"; \
	[ $$status -eq 0 ] && tail -n 1 build/cases/signoff.txt | grep -qE '$(CASES_PASSED)'

# ----------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------

test: pytest cases signoff

pytest: | $(INSTALLED)
	@start=$$(date +%s); $(PYTHON) -m pytest -q && echo "pytest took $$(( $$(date +%s) - start )) s"

signoff:
	@start=$$(date +%s); signoff run signoff/rampcell.toml; status=$$?; \
	echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
