# The stock OpenROAD flow ($FLOW_HOME, platform asap7) on the slice's logic (rtl/, top ipam_logic, NDQ = 8): the
# top's own logic (the register block, the sequencer, the ZQ loop, the threshold-adaptation engine, the read mux)
# with one DQ's logic (rtl/dq_lane.sv) hardened once by flow/dq_lane/config.mk and placed NDQ times as a macro (the
# flow's BLOCKS): the router then sees the block's cells once and the top's eight instances as eight macros. Driven
# by flow/run.py, which sets IPAM_ROOT, WORK_HOME and NUM_CORES, and, from the hardened block's size, the die
# (IPAM_DIE_AREA, IPAM_CORE_AREA) and the macros' places (IPAM_MACRO_TCL, written by flow/run.py). Each setting
# that trades run time or differs from the platform's default gives its reason.
export DESIGN_NAME        = ipam_logic
export DESIGN_NICKNAME    = ipam_logic
export PLATFORM           = asap7
export SYNTH_HDL_FRONTEND = slang
# every source of rtl/; dq_lane is read as the block's abstract (its Liberty view), not synthesised again
export VERILOG_FILES      = $(sort $(wildcard $(IPAM_ROOT)/rtl/*.sv))
# the same constraints as make synth (clocks, crossings, the ports' budgets, the 5 % derate)
export SDC_FILE           = $(IPAM_ROOT)/synth/ipam_logic.sdc
export BLOCKS             = dq_lane

# synthesis at the slow corner (the platform's default is the fast one); timing and repair at both corners, with
# the block's own views at each (the flow writes dq_lane_slow.lib and dq_lane_fast.lib; flow/run.py gives the
# top's synthesis, which reads dq_lane_typ.lib, the slow view under that name)
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)
# repair margins as in the block (flow/dq_lane/config.mk)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 10

# as in the block: ABC maps the adders (the kit's adder map makes ripple chains of half adders)
export ADDER_MAP_FILE     =
export SYNTH_HIERARCHICAL      = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# the die from the block's size (flow/run.py): two rows of NDQ/2 macros, the top's cells in the band between them;
# the core 3 um inside the die leaves room for the top's rings (BLOCKS_grid_strategy.tcl, M5/M6)
export DIE_AREA           = $(IPAM_DIE_AREA)
export CORE_AREA          = $(IPAM_CORE_AREA)
export MACRO_PLACEMENT_TCL = $(IPAM_MACRO_TCL)
# the pins (flow/run.py, pins_tcl): each DQ's ports to its analog slice and its mission words on the die's edge beside
# its macro, whose own ports to the slice face that edge (flow/run.py block_pins_tcl; the upper row mirrored), the rest on
# the left and right edges beside the band; spread by the pin placer over all four edges, the 48 decision bits and the
# codes of a DQ crossed the die and the router's first pass left 5,517 violations
export PRE_IO_PLACEMENT_TCL = $(IPAM_PINS_TCL)
# the keep-out of standard cells around each macro (um), room for the top's wires to reach the macro's pins
export MACRO_PLACE_HALO   = 3 3
export PLACE_DENSITY      = 0.60
# a site of padding on each side of every cell, as in the block: the router's pin access finds a few patterns of
# neighbours instead of every abutment (the band holds the top's cells at about a tenth of its area, so it costs no
# room)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# the ports unbuffered: each DQ's ports lie beside its macro's pins (pins_tcl), so a port's buffer only adds a cell
# (1,716 of them) to the placement and the router
export DONT_BUFFER_PORTS  = 1

# run time: no last-gasp repair (as in the block)
export SKIP_LAST_GASP     = 1
