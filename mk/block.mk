# `make block`: the routed evlas block (issue 5) with OpenROAD-flow-scripts on the project's
# own platform platform/evlas_d7t (outside $FLOW_HOME), then Magic DRC (full), the kit's
# KLayout deck and netgen LVS of the merged GDS.
# `make block-smoke` runs the same flow and checks on a 5-cell block (htbl_th1/th7, tie).
# Both run `python3 -m evlas.block flow` (evlas/block.py run_flow), as tests/test_block.py
# does: the cell views, the netlist, ORFS to the merged GDS, the tap check, the cells used and
# the checks, each design in its own folder build/block/<design>; the command ends with the
# stage that stopped the flow and why, or with every stage run and the checks clean.
# Needs $FLOW_HOME (ORFS) and $PDK_ROOT; the cell views come from build/mag (`make mag`).
# Include from the Makefile after PY is set:  include mk/block.mk
BLOCK       := build/block

.PHONY: block block-smoke block-views block-pinaccess block-clean

block: mag
	$(PY) -m evlas.block flow popcount48 build/mag $(BLOCK)/popcount48

block-smoke: mag
	$(PY) -m evlas.block flow evlas_smoke build/mag $(BLOCK)/evlas_smoke

# Cell LEF (Magic `lef write`) and cell GDS (Magic, from the .mag files) of every cell, into
# build/block: lib/ is not touched.
block-views: mag
	$(PY) -m evlas.block views build/mag $(BLOCK)

# Which signal pins a router can reach with an mcon from met1 (0 = unroutable).
block-pinaccess: block-views
	$(PY) -m evlas.block pinaccess $(BLOCK)/evlas_d7t_cells.lef

block-clean:
	rm -rf $(BLOCK)
