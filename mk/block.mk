# `make block`: the routed evlas block (issue 5) with OpenROAD-flow-scripts on the project's
# own platform platform/evlas_d7t (outside $FLOW_HOME), then Magic DRC (full), the kit's
# KLayout deck and netgen LVS of the merged GDS (evlas/block.py check).
# `make block-smoke` runs the same flow and checks on a 5-cell block (htbl_th1/th7, tie).
# Needs $FLOW_HOME (ORFS) and $PDK_ROOT; the cell views come from build/mag (`make mag`).
# Include from the Makefile after PY is set:  include mk/block.mk
BLOCK       := build/block
BLOCK_ABS    = $(abspath $(BLOCK))
BLOCK_LIBS   = $(abspath lib/evlas_d7t__tt_025C_1v80.lib)
BLOCK_ENV    = EVLAS_ROOT=$(CURDIR) EVLAS_BLOCK=$(BLOCK_ABS) \
               EVLAS_TECH_LEF=$(abspath lib/evlas_d7t__nom.tlef) \
               EVLAS_CELL_LEF=$(BLOCK_ABS)/evlas_d7t_cells.lef \
               EVLAS_LIBS="$(BLOCK_LIBS) $(BLOCK_ABS)/evlas_d7t_stub.lib" \
               EVLAS_CELL_GDS="$$(ls $(BLOCK_ABS)/gds/*.gds | tr '\n' ' ')"
# $(call block_flow,DESIGN): ORFS from the structural netlist to the merged GDS, then checks.
define block_flow
	$(PY) -m evlas.block netlist $(1) $(BLOCK) $(BLOCK)/evlas_d7t_cells.lef $(BLOCK_LIBS)
	rm -rf $(BLOCK_ABS)/orfs_$(1)
	$(BLOCK_ENV) EVLAS_DESIGN=$(1) $(MAKE) -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/platform/designs/block.mk WORK_HOME=$(BLOCK_ABS)/orfs_$(1) finish
	$(PY) -m evlas.block tapcheck $(BLOCK)/orfs_$(1)/results/evlas_d7t/$(1)/base/6_final.def
	$(PY) -m evlas.block cells $(BLOCK)/orfs_$(1)/results/evlas_d7t/$(1)/base/6_final.def
	$(PY) -m evlas.block check $(BLOCK)/orfs_$(1)/results/evlas_d7t/$(1)/base $(BLOCK)/check_$(1)
endef

.PHONY: block block-smoke block-views block-pinaccess block-clean

block: block-views
	$(call block_flow,popcount48)

block-smoke: block-views
	$(call block_flow,evlas_smoke)

# Cell LEF (Magic `lef write`) and cell GDS (Magic, from the .mag files) of every cell, into
# build/block: lib/ is not touched.
block-views: mag
	$(PY) -m evlas.block views build/mag $(BLOCK)

# Which signal pins a router can reach with an mcon from met1 (0 = unroutable).
block-pinaccess: block-views
	$(PY) -m evlas.block pinaccess $(BLOCK)/evlas_d7t_cells.lef

block-clean:
	rm -rf $(BLOCK)
