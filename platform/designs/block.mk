# ORFS design config of the evlas block (issue 5), for the structural netlists written by
# evlas/block.py.  Set by evlas/block.py run_flow (`make block`, `make block-smoke` and
# tests/test_block.py run it): EVLAS_ROOT (the repo), EVLAS_BLOCK (the design's folder,
# absolute), EVLAS_DESIGN (popcount48, or evlas_smoke), NUM_CORES and the EVLAS_* views of
# platform/evlas_d7t/config.mk.
export DESIGN_NAME = $(EVLAS_DESIGN)
export DESIGN_NICKNAME = $(EVLAS_DESIGN)
export PLATFORM = evlas_d7t
export PLATFORM_DIR = $(EVLAS_ROOT)/platform/evlas_d7t

# Structural netlist of evlas cells: no synthesis, yosys only copies it.
export SYNTH_NETLIST_FILES = $(EVLAS_BLOCK)/$(EVLAS_DESIGN).v
export VERILOG_FILES = $(EVLAS_BLOCK)/$(EVLAS_DESIGN).v
export SDC_FILE = $(EVLAS_BLOCK)/$(EVLAS_DESIGN).sdc

ifeq ($(EVLAS_DESIGN),evlas_smoke)
export DIE_AREA = 0 0 82.8 66.64
export CORE_AREA = 4.6 4.76 78.2 61.88
else
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
endif
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# The netlist is the design: keep every instance as written (no buffer removal, resizing or
# port buffers); the flow only adds taps, the clock tree and fillers.
export PRE_FLOORPLAN_TCL = $(EVLAS_ROOT)/platform/evlas_d7t/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(EVLAS_ROOT)/platform/evlas_d7t/touch.tcl
export PRE_RESIZE_TCL = $(EVLAS_ROOT)/platform/evlas_d7t/dont_touch.tcl
export POST_RESIZE_TCL = $(EVLAS_ROOT)/platform/evlas_d7t/touch.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
