PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := ku_inv_x1 ku_buf_x4 ku_tap
CONFIG := signoff/kudice.toml

.PHONY: all deps rules gds lef views extract lib verilog datasheets test unit signoff benchmark clean

all: deps gds lib verilog datasheets

# pip leaves a package alone only when the installed release is the pinned one
deps:
	@$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rules:
	$(PYTHON) tech/import_rules.py

# one run of the generator writes the GDS, LEF and dimension trace of every cell
gds lef: deps
	$(PYTHON) -m kudice $(CELLS)

views: lef lib verilog datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/

extract: gds
	$(SIGNOFF) extract $(CONFIG)

# every corner in one pool of ngspice runs, one per core
lib: extract
	$(PYTHON) -m kudice.characterise lib $(CELLS)

verilog: lib
	$(PYTHON) -m kudice.characterise verilog $(CELLS)

datasheets: lib verilog
	$(PYTHON) -m kudice.characterise datasheets $(CELLS)

# the cross-checks of the characteriser simulate the extracted netlists against the built Liberty files
unit: deps extract lib
	$(PYTHON) -m pytest -q tests

signoff: gds lib verilog datasheets
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

benchmark: deps extract
	$(PYTHON) benchmarks/layout.py --runs 7 $(CELLS)
	$(PYTHON) benchmarks/characterise.py --runs 5 $(CELLS)

clean:
	rm -rf build
