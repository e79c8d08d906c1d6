# evlas: `make` builds the library, `make test` runs the tests.  Both install what they need.
PY      ?= python3
JOBS    ?= $(shell nproc)
CELLS   := $(wildcard cells/*.spice)
STAMP   := build/.deps

.PHONY: all deps mag check reports test clean

all: deps mag check reports

$(STAMP): pyproject.toml scripts/deps.sh
	sh scripts/deps.sh $(PY)
	@mkdir -p build && touch $@

deps: $(STAMP)

mag: $(STAMP)
	$(PY) -m evlas.cli synth --all -o build/mag

check: mag
	$(PY) -m evlas.cli check --all --mag build/mag --work build/check -j $(JOBS) --report reports/check.md

reports: mag
	$(PY) -m evlas.cli report all --all --budget 60

test: $(STAMP)
	$(PY) -m pytest -q -ra tests

clean:
	rm -rf build
