PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := ku_inv_x1 ku_buf_x4 ku_tap
CONFIG := signoff/kudice.toml

.PHONY: all deps rules gds lef views extract test unit signoff benchmark clean

all: deps gds

# pip leaves a package alone only when the installed release is the pinned one
deps:
	@$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

rules:
	$(PYTHON) tech/import_rules.py

# one run of the generator writes the GDS, LEF and dimension trace of every cell
gds lef: deps
	$(PYTHON) -m kudice $(CELLS)

views: lef
	cp build/lef/*.lef lef/

extract: gds
	$(SIGNOFF) extract $(CONFIG)

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: gds
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

benchmark: deps
	$(PYTHON) benchmarks/layout.py --runs 7 $(CELLS)

clean:
	rm -rf build
