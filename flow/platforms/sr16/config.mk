# sr16 platform for OpenROAD-flow-scripts

export PROCESS = 130
export PDK_ROOT ?= /opt/pdk

# Project views, built by the project's make before the flow runs
export SR16_HOME ?= $(abspath $(PLATFORM_DIR)/../../..)
export SR16_BUILD ?= $(SR16_HOME)/build

# Kit technology, read where it lies
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export KLAYOUT_TECH_FILE = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyt
export GDS_LAYER_MAP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map

# Site LEF first, then every built cell
export SC_LEF = $(SR16_HOME)/tech/sr16_site.lef
export ADDITIONAL_LEFS += $(sort $(wildcard $(SR16_BUILD)/lef/sr16_*.lef))
export GDS_FILES = $(sort $(wildcard $(SR16_BUILD)/gds/sr16_*.gds)) $(ADDITIONAL_GDS)
export LIB_FILES = $(SR16_BUILD)/lib/sr16__tt_025C_1v80.lib $(ADDITIONAL_LIBS)

# Physical and constant cells
export PLACE_SITE = sr16_site
export TAP_CELL_NAME = sr16_tap_1
export FILL_CELLS = sr16_fill_4 sr16_fill_2 sr16_fill_1
export TIEHI_CELL_AND_PORT = sr16_tie_1 HI
export TIELO_CELL_AND_PORT = sr16_tie_1 LO
export DONT_USE_CELLS =

# Synthesis
export ABC_DRIVER_CELL = sr16_inv_2
export ABC_LOAD_IN_FF = 5

# Keep every step that inserts a buffer out until sr16_buf_4 is drawn, because
# the resizer stops with RSZ-0022 when the library has none (see platform.tcl)
export PLATFORM_TCL = $(PLATFORM_DIR)/platform.tcl
export SYNTH_INSBUF = 0
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# Tracks from the project's tracks file
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export SR16_TRACKS = $(SR16_HOME)/tech/sr16.tracks

# Taps for the kit's latch-up rules LU.2 and LU.3 (15 um from diffusion to a
# tap of its well). tapcell puts a row's first tap one distance in from its
# end, so the row ends sit 13.8 um from the nearest tap.
export SR16_TAP_DISTANCE = 14
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# Floorplan and power
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PLACE_DENSITY ?= 0.60

# Routing
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export ROUTING_LAYER_ADJUSTMENT ?= 0.2

# Extraction rules of the sky130hd platform, whose metal stack this row shares
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# Supplies for the power-grid analysis
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1
