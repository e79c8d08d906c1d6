# evlas: `make` builds the library, `make test` runs the tests.  Both install what they need.
PY      ?= python3
JOBS    ?= $(shell nproc)
CELLS   := $(wildcard cells/*.spice)
STAMP   := build/.deps

.PHONY: all deps mag check reports test clean char lef lib lib-verify verilog datasheet bench

all: deps mag check reports lef lib verilog datasheet

$(STAMP): pyproject.toml scripts/deps.sh
	sh scripts/deps.sh $(PY)
	@mkdir -p build && touch $@

deps: $(STAMP)

mag: $(STAMP)
	$(PY) -m evlas.cli synth --all -o build/mag

check: mag
	$(PY) -m evlas.cli check --all --mag build/mag --work build/check -j $(JOBS) --report reports/check.md

# The brute-force minimum of reports/euler.md is cut by a count of search nodes
# (euler.MINIMUM_NODES, the default of --nodes), so the report is the same on any machine.
reports: mag
	$(PY) -m evlas.cli report all --all

# Wall-clock times (synthesis, search, characterisation of the library): printed, never judged.
bench: $(STAMP)
	$(PY) -m evlas.bench --char

char: mag
	$(PY) -m evlas.cli char --mag build/mag --char build/char -j $(JOBS)

lef: mag
	$(PY) -m evlas.cli lef --mag build/mag

lib: char
	$(PY) -m evlas.cli lib --char build/char

# The whole library's Liberty regenerated into build/ and compared with lib/ (make test does the
# same in its own folders).
lib-verify: char
	$(PY) -m evlas.cli lib --char build/char --lib build/lib-verify
	for f in build/lib-verify/*.lib; do diff -I '^    date :' $$f lib/$$(basename $$f) || exit 1; done
	@echo "lib/ equals the regenerated Liberty"

verilog: char
	$(PY) -m evlas.cli verilog --char build/char

datasheet: char
	$(PY) -m evlas.cli datasheet --mag build/mag --char build/char

# the install, the tests, then a time per stage, `N passed, N failed` and UNMET.md
test:
	$(PY) scripts/test.py $(PY)

clean:
	rm -rf build

include mk/block.mk
