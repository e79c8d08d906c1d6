# evlas: `make` builds the library, `make test` runs the tests.  Both install what they need.
#
# Every step is a file target with its dependencies (the CDL, evlas's sources, the step before),
# so make does again only what is out of date: `make lef lib verilog` after `make` does nothing.
# A stamp stands for a step whose outputs are many files or a verdict: build/mag/.synth (every
# .mag of cells/*.spice), build/check/.clean (every check passed).
PY       ?= python3
JOBS     ?= $(shell nproc)
CELLS    := $(wildcard cells/*.spice)
SRC      := $(wildcard evlas/*.py evlas/decks/* evlas/benches/*) pyproject.toml
STAMP    := build/.deps
MANIFEST := lib/evlas_d7t.cells
LIBCELLS := $(shell sed -e 's/\#.*//' $(MANIFEST))
MAGS     := build/mag/.synth
CHECKED  := build/check/.clean
REPORTS  := reports/euler.md reports/area.md
CHAR     := build/char/tt.json build/char/ss.json
LEF      := lib/evlas_d7t.lef lib/evlas_d7t__nom.tlef
LIBS     := lib/evlas_d7t__tt_025C_1v80.lib lib/evlas_d7t__ss_100C_1v60.lib
VERILOG  := lib/evlas_d7t.v
DOCS     := $(patsubst %,docs/cells/%.md,$(LIBCELLS))

.PHONY: all deps mag check reports test clean char lef lib lib-verify verilog datasheet bench
# a recipe that fails leaves no target it changed (evlas itself writes each file whole or not at all)
.DELETE_ON_ERROR:

all: deps mag check reports lef lib verilog datasheet

$(STAMP): pyproject.toml scripts/deps.sh
	sh scripts/deps.sh $(PY)
	@mkdir -p build && touch $@

deps: $(STAMP)

$(MAGS): $(CELLS) $(SRC) | $(STAMP)
	$(PY) -m evlas.cli synth --all -o build/mag
	touch $@

mag: $(MAGS)

$(CHECKED): $(MAGS)
	$(PY) -m evlas.cli check --all --mag build/mag --work build/check -j $(JOBS) --report reports/check.md
	touch $@

check: $(CHECKED)

# The brute-force minimum of reports/euler.md is cut by a count of search nodes
# (euler.MINIMUM_NODES, the default of --nodes), so the report is the same on any machine.
$(REPORTS) &: $(MAGS)
	$(PY) -m evlas.cli report all --all

reports: $(REPORTS)

# Wall-clock times (synthesis, search, characterisation of the library): printed, never judged.
bench: | $(STAMP)
	$(PY) -m evlas.bench --char

$(CHAR) &: $(MAGS) $(MANIFEST)
	$(PY) -m evlas.cli char --mag build/mag --char build/char -j $(JOBS)

char: $(CHAR)

$(LEF) &: $(MAGS) $(MANIFEST)
	$(PY) -m evlas.cli lef --mag build/mag

lef: $(LEF)

$(LIBS) &: $(CHAR) $(MANIFEST)
	$(PY) -m evlas.cli lib --char build/char

lib: $(LIBS)

# The whole library's Liberty regenerated into build/ and compared with lib/ (make test does the
# same in its own folders).
lib-verify: $(CHAR)
	$(PY) -m evlas.cli lib --char build/char --lib build/lib-verify
	for f in build/lib-verify/*.lib; do diff -I '^    date :' $$f lib/$$(basename $$f) || exit 1; done
	@echo "lib/ equals the regenerated Liberty"

$(VERILOG): $(CHAR) $(MANIFEST)
	$(PY) -m evlas.cli verilog --char build/char

verilog: $(VERILOG)

# a threshold gate's datasheet quotes its margins from reports/margin.md and reports/extracted.md
$(DOCS) &: $(MAGS) $(CHAR) $(MANIFEST) reports/margin.md reports/extracted.md
	$(PY) -m evlas.cli datasheet --mag build/mag --char build/char

datasheet: $(DOCS)

# the install, the tests, then a time per stage, `N passed, N failed` and UNMET.md
test:
	$(PY) scripts/test.py $(PY)

clean:
	rm -rf build

include mk/block.mk
