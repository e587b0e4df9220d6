PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := ku_inv_x1 ku_buf_x4 ku_tap ku_dicedff_x1
# cells with Liberty, Verilog and datasheets
LIB_CELLS := ku_inv_x1 ku_buf_x4 ku_tap ku_dicedff_x1
TAP := ku_tap
CONFIG := signoff/kudice.toml
LIMITS := signoff/kudice.limits.toml
CASES := mux2_tg latch_tg dffr_ms dice_latch_probe sdff_ms mux2_aoi
# the router's cost schedule is tuned on the library's cells and these cases only
TUNED_CASES := mux2_tg dice_latch_probe
FLOPS := ku_dicedff_x1
# the kit's cells, characterised on the same bench as comparison figures only
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_4 sg13g2_dfrbp_1
KIT_WORKERS ?=
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# built files
DEPS := build/deps.stamp
GDS := $(CELLS:%=build/gds/%.gds)
TRACES := $(CELLS:%=build/trace/%.json)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kudice_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# the corners of $(LIMITS), each cell's results in build/char/CELL/CORNER.json
CORNERS := tt ss
RESULTS := $(foreach cell,$(LIB_CELLS),$(CORNERS:%=build/char/$(cell)/%.json))
TYPICAL := build/lib/kudice_tt_1p20V_25C.lib
LIBERTY := $(TYPICAL) build/lib/kudice_ss_1p08V_125C.lib
MODELS := $(LIB_CELLS:%=build/verilog/%.v)
DATASHEETS := $(LIB_CELLS:%=build/datasheets/%.md) $(LIB_CELLS:%=build/datasheets/%.png)
SPACING := build/reports/spacing.csv
CASE_VIEWS := $(foreach cell,$(CASES) $(TAP),build/cases/gds/$(cell).gds build/cases/lef/$(cell).lef build/cases/trace/$(cell).json) build/cases/lef/kudice_site.lef
CASE_FOLDERS := --gds build/cases/gds --lef build/cases/lef --trace build/cases/trace
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIBERTY := build/kit/kit_bench_tt_1p20V_25C.lib build/kit/kit_bench_ss_1p08V_125C.lib
COMPARISON := $(KIT_LIBERTY:build/kit/%=doc/comparison/%)

# code of each step, with the modules of the layout package that the later steps import
LAYOUT_CODE := $(wildcard kudice/*.py)
READER_CODE := $(addprefix kudice/,__init__.py cellspec.py files.py function.py layers.py netlist.py yamlfile.py)
SIMULATE_CODE := $(wildcard kudice/simulate/*.py)
CHARACTERISE_CODE := $(wildcard kudice/characterise/*.py) $(SIMULATE_CODE) $(READER_CODE)
HARDEN_CODE := $(wildcard kudice/harden/*.py) $(SIMULATE_CODE) $(READER_CODE) kudice/template.py
SPACING_CODE := $(addprefix kudice/harden/,__init__.py __main__.py spacing.py) $(READER_CODE) kudice/template.py
LAYOUT_INPUTS := tech/rules.yaml tech/template.yaml $(LAYOUT_CODE) $(DEPS)

sources = $(foreach cell,$(1),cells/$(cell).cdl cells/$(cell).yaml)

.PHONY: all deps rules gds lef cases views extract lib midpoints verilog datasheets spacing seu pairs seu-runs kit comparison test unit signoff signoff-cases benchmark plans clean
.DELETE_ON_ERROR:
.NOTINTERMEDIATE:

# every run of the generator writes the site LEF through the same temporary file, so two runs at once collide
.NOTPARALLEL:

all: gds lef lib verilog datasheets

deps: $(DEPS)

# pip leaves a package alone only when the installed release is the pinned one
$(DEPS): requirements.txt
	@$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

rules:
	$(PYTHON) tech/import_rules.py

# layout, one run of the generator for each cell; the site LEF goes with the tap
gds: $(GDS) $(TRACES)
lef: $(LEF)

build/gds/%.gds build/lef/%.lef build/trace/%.json: cells/%.cdl cells/%.yaml $(LAYOUT_INPUTS)
	$(PYTHON) -m kudice $*

build/gds/$(TAP).gds build/lef/$(TAP).lef build/trace/$(TAP).json build/lef/kudice_site.lef &: $(call sources,$(TAP)) $(LAYOUT_INPUTS)
	$(PYTHON) -m kudice $(TAP)

# the generator's own cases, with the tap cell beside them for abutment
cases: $(CASE_VIEWS)

build/cases/gds/%.gds build/cases/lef/%.lef build/cases/trace/%.json: tests/cases/cells/%.cdl tests/cases/cells/%.yaml $(LAYOUT_INPUTS)
	$(PYTHON) -m kudice $* --sources tests/cases/cells $(CASE_FOLDERS)

build/cases/gds/$(TAP).gds build/cases/lef/$(TAP).lef build/cases/trace/$(TAP).json build/cases/lef/kudice_site.lef &: $(call sources,$(TAP)) $(LAYOUT_INPUTS)
	$(PYTHON) -m kudice $(TAP) $(CASE_FOLDERS)

views: lef lib verilog datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl $(CONFIG) $(LIMITS)
	$(SIGNOFF) extract $(CONFIG) $*

# each cell at every corner in one pool of ngspice runs, one per core; the Liberty files are written from the results
lib: $(LIBERTY)

build/char/%/tt.json build/char/%/ss.json: cells/%.cdl cells/%.yaml build/extracted/%.spice build/lef/%.lef $(LIMITS) $(CHARACTERISE_CODE)
	$(PYTHON) -m kudice.characterise results $*

$(LIBERTY) &: $(RESULTS) $(LIMITS) $(CHARACTERISE_CODE)
	$(PYTHON) -m kudice.characterise lib $(LIB_CELLS)

# setup and hold searched at the middle of every interval of the flip-flops' tables against their Liberty values,
# a study outside sign-off
midpoints: $(LIBERTY)
	$(PYTHON) -m kudice.characterise.midpoints $(FLOPS)

# a model reads neither the netlist nor the LEF, but the characteriser's cell reader wants both to be there
verilog: $(MODELS)

$(MODELS) &: $(TYPICAL) $(call sources,$(LIB_CELLS)) $(CHARACTERISE_CODE) | $(LIB_CELLS:%=build/extracted/%.spice) $(LIB_CELLS:%=build/lef/%.lef)
	$(PYTHON) -m kudice.characterise verilog $(LIB_CELLS)

datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(LIBERTY) $(COMPARISON) $(LIB_CELLS:%=build/gds/%.gds) $(LIB_CELLS:%=build/lef/%.lef) $(call sources,$(LIB_CELLS)) $(LIMITS) $(CHARACTERISE_CODE) | $(LIB_CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m kudice.characterise datasheets $(LIB_CELLS)

# sensitive pairs of every cell, measured on its GDS
spacing: $(SPACING)

$(SPACING): $(GDS) $(call sources,$(CELLS)) tech/template.yaml $(SPACING_CODE)
	$(PYTHON) -m kudice.harden spacing $(CELLS) --out $@

# single-node strikes on the flip-flop and on the kit's at one corner, and the same-value pairs struck together;
# signoff runs the strike bench at every corner of the specification
CORNER ?= tt

seu: $(EXTRACTED) $(KIT_EXTRACTED) $(HARDEN_CODE)
	$(PYTHON) -m kudice.harden.bench seu ku_dicedff_x1 --reference sg13g2_dfrbp_1 --corner $(CORNER)

# the same-value pairs struck together at 45, 90 and 200 fC, a study outside sign-off
pairs: $(EXTRACTED) $(HARDEN_CODE)
	$(PYTHON) -m kudice.harden.bench pairs ku_dicedff_x1 --corner $(CORNER) --charges 45 90 200

# the outcome of every strike of seu_dice at tt, which the run-count test replays (tests/test_seu_runs.py)
SEU_RUNS := tests/cases/seu_dice_runs_tt.csv

seu-runs: $(EXTRACTED) $(KIT_EXTRACTED) $(HARDEN_CODE)
	$(PYTHON) -m kudice.harden.bench seu ku_dicedff_x1 --reference sg13g2_dfrbp_1 --corner tt --record $(SEU_RUNS)

# the kit's cells on the library's bench
kit: $(KIT_LIBERTY)

# the kit's own GDS, extracted beside the library's cells but with its logs and reports apart
$(KIT_EXTRACTED) &: $(KIT)/gds/sg13g2_stdcell.gds $(KIT)/cdl/sg13g2_stdcell.cdl $(CONFIG) $(LIMITS)
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS) --out build/kit/extract

$(KIT_LIBERTY) &: $(KIT_EXTRACTED) $(KIT_CELLS:%=benches/kit/%.yaml) $(KIT)/cdl/sg13g2_stdcell.cdl $(KIT)/lef/sg13g2_stdcell.lef \
		$(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(LIMITS) $(CHARACTERISE_CODE)
	$(PYTHON) -m kudice.characterise kit $(KIT_CELLS) $(if $(KIT_WORKERS),--workers $(KIT_WORKERS))

# the committed copies are inputs of the datasheets, which CI builds without the kit's runs
comparison: $(KIT_LIBERTY)
	@mkdir -p doc/comparison
	cp $(KIT_LIBERTY) doc/comparison/

# the cross-checks of the characteriser simulate the extracted netlists against the built Liberty files
unit: deps extract lib $(KIT_EXTRACTED)
	$(PYTHON) -m pytest -q tests

# the strike bench reads the kit flip-flop's extracted netlist beside the cell's
signoff: gds lib verilog datasheets spacing $(KIT_EXTRACTED)
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed 's/^/  /'
	$(SIGNOFF) run $(CONFIG)

# a case that does not come out clean is listed in signoff/pending with its reason
signoff-cases: cases
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

test: unit signoff-cases signoff

benchmark: deps extract
	$(PYTHON) benchmarks/layout.py --runs 5 $(CELLS)
	$(PYTHON) benchmarks/layout.py --runs 5 --sources tests/cases/cells $(CASES)
	$(PYTHON) benchmarks/characterise.py --runs 3 $(LIB_CELLS)
	$(PYTHON) benchmarks/harden.py --runs 3

# convergence of the router, outside CI: each of the best twelve plans of every flip-flop and generator case routed
# on its own with a fresh count of node expansions
plans: deps
	$(PYTHON) -m kudice.plans $(FLOPS) $(CASES) --sources cells --sources tests/cases/cells \
		--untuned $(filter-out $(TUNED_CASES),$(CASES)) --out build/reports/plans.csv

clean:
	rm -rf build
