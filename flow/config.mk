ANTSW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ANTSW_ROOT := $(abspath $(ANTSW_FLOW)/..)
ANTSW_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = antsw_seq
export DESIGN_NICKNAME = antsw_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(ANTSW_ROOT)/rtl/antsw_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ANTSW_FLOW)/antsw_seq.sdc
export ANTSW_SDC = $(SDC_FILE)

# The kit's clock gate stays the instantiated dlclkp_1, which the idle bench
# and the clock current budget count on. A dont_touch on it stops the tree
# builder (ODB-0370), so the resizer is given no other size to swap it for.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

# The port buffers were clkdlybuf4s15_1, whose layout Magic's full DRC
# refuses (licon.8a) once the macro places the sequencer.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

# CORNERS
# Slow and fast as sign-off takes them for sky130hd. Synthesis maps with the
# platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ANTSW_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ANTSW_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core is wide enough for the platform grid's met4 and met5 straps of
# both supplies, which repeat every 27 um.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# PINS
# The floorplan step runs flow/pins.tcl after it has erased IO_PLACER_V, so
# the platform's layer for the top and bottom edges is passed on by name.
export IO_CONSTRAINTS = $(ANTSW_FLOW)/pins.tcl
export ANTSW_PIN_LAYER = $(IO_PLACER_V)

# CLOCK TREE
# The flow always runs TritonCTS, which would put a root, leaves and delay
# buffers on the free clock. It is given the gated clock alone, and
# flow/post_cts.tcl then sets the tree that the idle current allows.
export CTS_ARGS = -clk_nets gated_clk -buf_list sky130_fd_sc_hd__clkbuf_1 \
  -root_buf sky130_fd_sc_hd__clkbuf_1 -delay_buffer_derate 0 -dont_use_dummy_load \
  -no_insertion_delay

# TIMING REPAIR
# The flow's own repair after the tree is replaced by flow/post_cts.tcl, which
# reads the SDC again with the tree built.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ANTSW_FLOW)/post_cts.tcl

# HOOKS
export PRE_DETAIL_PLACE_TCL = $(ANTSW_FLOW)/padding.tcl
export PRE_CTS_TCL = $(ANTSW_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ANTSW_FLOW)/padding.tcl
export POST_FINAL_REPORT_TCL = $(ANTSW_FLOW)/corner_slack.tcl
