PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := ku_inv_x1 ku_buf_x4 ku_tap ku_dicedff_x1
# cells with Liberty, Verilog and datasheets; the flip-flop's are step 4
LIB_CELLS := ku_inv_x1 ku_buf_x4 ku_tap
# cells not characterised yet, whose Verilog model gives their function alone
MODEL_CELLS := ku_dicedff_x1
CONFIG := signoff/kudice.toml
CASES := mux2_tg latch_tg dffr_ms dice_latch_probe

.PHONY: all deps rules gds lef cases views extract lib verilog datasheets spacing test unit signoff signoff-cases benchmark clean

all: deps gds lib verilog datasheets

# pip leaves a package alone only when the installed release is the pinned one
deps:
	@$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rules:
	$(PYTHON) tech/import_rules.py

# one run of the generator writes the GDS, LEF and dimension trace of every cell
gds lef: deps
	$(PYTHON) -m kudice $(CELLS)

# the generator's own cases, with the tap cell beside them for abutment
cases: deps
	$(PYTHON) -m kudice $(CASES) --sources tests/cases/cells --gds build/cases/gds --lef build/cases/lef --trace build/cases/trace
	$(PYTHON) -m kudice ku_tap --gds build/cases/gds --lef build/cases/lef --trace build/cases/trace

views: lef lib verilog datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/

extract: gds
	$(SIGNOFF) extract $(CONFIG)

# every corner in one pool of ngspice runs, one per core
lib: extract
	$(PYTHON) -m kudice.characterise lib $(LIB_CELLS)

verilog: lib
	$(PYTHON) -m kudice.characterise verilog $(LIB_CELLS)
	$(PYTHON) -m kudice.characterise verilog --functional $(MODEL_CELLS)

datasheets: lib verilog
	$(PYTHON) -m kudice.characterise datasheets $(LIB_CELLS)

# sensitive pairs of every cell, measured on its GDS
spacing: gds
	$(PYTHON) -m kudice.harden spacing $(CELLS)

# the cross-checks of the characteriser simulate the extracted netlists against the built Liberty files
unit: deps extract lib
	$(PYTHON) -m pytest -q tests

signoff: gds lib verilog datasheets spacing
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run $(CONFIG)

# a case that does not come out clean is listed in signoff/pending with its reason
signoff-cases: cases
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

test: unit signoff-cases signoff

benchmark: deps extract
	$(PYTHON) benchmarks/layout.py --runs 7 $(CELLS)
	$(PYTHON) benchmarks/layout.py --runs 5 --sources tests/cases/cells $(CASES)
	$(PYTHON) benchmarks/characterise.py --runs 5 $(LIB_CELLS)

clean:
	rm -rf build
