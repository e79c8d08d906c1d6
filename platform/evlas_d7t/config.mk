# evlas_d7t: an OpenROAD-flow-scripts platform for the evlas d7t cells (SKY130), kept outside
# $FLOW_HOME.  Use with PLATFORM = evlas_d7t and PLATFORM_DIR = <this folder>.
# The cell views are set by the caller (evlas/block.py run_flow), so that cells not yet in lib/
# can come from the flow's own folder:
#   EVLAS_TECH_LEF  the tech LEF with SITE d7t (lib/evlas_d7t__nom.tlef: the kit's layers and vias)
#   EVLAS_CELL_LEF  the cell LEF (Magic `lef write` of build/mag)
#   EVLAS_LIBS      Liberty files covering every cell
#   EVLAS_CELL_GDS  the cells' GDS, written by Magic from the .mag files
# Nothing of sky130_fd_sc_hd is named here.
export PROCESS = 130

export TECH_LEF = $(EVLAS_TECH_LEF)
export SC_LEF = $(EVLAS_CELL_LEF)
export LIB_FILES = $(EVLAS_LIBS) $(ADDITIONAL_LIBS)
export GDS_FILES = $(EVLAS_CELL_GDS) $(ADDITIONAL_GDS)

export DONT_USE_CELLS ?=

# Filler after routing: the fill cells, which hold nothing but the rails.  The decap has
# li1/met1 of its own, so decap.tcl places it before routing (hook POST_CTS_TCL).
export FILL_CELLS ?= evlas__fill_4 evlas__fill_2 evlas__fill_1
export POST_CTS_TCL ?= $(PLATFORM_DIR)/decap.tcl

export TIEHI_CELL_AND_PORT = evlas__tie HI
export TIELO_CELL_AND_PORT = evlas__tie LO
export MIN_BUF_CELL_AND_PORTS = evlas__buf_2 A X
export ABC_DRIVER_CELL = evlas__buf_2
export ABC_LOAD_IN_FF = 5
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =
export ADDER_MAP_FILE =

# Clock tree: evlas buffers only.
export CTS_BUF_LIST ?= evlas__buf_2 evlas__buf_4
export CTS_BUF_CELL ?= evlas__buf_4

# Floorplan
export PLACE_SITE = d7t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = evlas__tap_2
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# Place
export PLACE_DENSITY ?= 0.50

# Route
# Routing starts on met1, as for sky130hd: the cells' li1 rails run along every row edge and
# the fill cells (placed after routing) carry them too, so a li1 wire between cells would be
# shorted to VPWR/VGND.  A li1 pin is reached by an mcon on the pin (OpenROAD never reaches
# a standard-cell pin on the lowest routing layer by a planar wire anyway).
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL ?= $(PLATFORM_DIR)/setRC.tcl

# GDS merge: the layer map (DEF layers -> SKY130 GDS layers)
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt

# IR drop
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
