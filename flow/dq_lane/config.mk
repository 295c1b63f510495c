# The stock OpenROAD flow ($FLOW_HOME, platform asap7) on one DQ's logic (rtl/dq_lane.sv), the block that the top
# (flow/config.mk) places NDQ times through the flow's BLOCKS. Driven by flow/run.py, which sets IPAM_ROOT (the
# project), WORK_HOME (the run's folder) and NUM_CORES (the cores that the process may use). Each setting that
# trades run time or differs from the platform's default gives its reason.
export DESIGN_NAME        = dq_lane
# the top's BLOCKS look for the block's views under results/asap7/<top's nickname>_<block>/
export DESIGN_NICKNAME    = ipam_logic_dq_lane
export PLATFORM           = asap7
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(IPAM_ROOT)/rtl/,dq_lane.sv dq_core.sv dq_dly_sweep.sv dq_word_align.sv \
                              prbs7_gen.sv prbs7_run.sv prbs7_selfsync.sv dq_tx_ser16to8.sv dq_rx_des8to16.sv sync2.sv \
                              dq_offs_trim.sv)
export SDC_FILE           = $(IPAM_ROOT)/flow/dq_lane.sdc

# synthesis at the slow corner (the platform's default is the fast one); timing and repair at both corners
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
# the flow repairs setup to 20 ps and hold to 10 ps beyond zero: its repairs stop at the margin, and the wires that
# it estimates before detailed routing differ from the extracted ones (the worst setup slack of the block's first
# runs moved by tens of ps between the clock tree, global routing and the end)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 10

# the kit's adder map (platforms/asap7/yoSys/cells_adders_R.v) turns each increment into a ripple chain of half
# adders: the 24-bit saturating counters of dq_core then took 1.34 ns at SS against the word clock's 1.14 ns;
# without it ABC maps the adders with the rest of the logic (make synth: +100 ps at SS with no wire)
export ADDER_MAP_FILE     =

# the modules of the DQ kept apart, so that the routed cells can be counted by module
export SYNTH_HIERARCHICAL      = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# a block under the top: its own grid up to M5 that the top's grid reaches (the platform's block strategy), and its
# wires on M2 to M5 only, so that M6 and M7 over it stay free for the top's grid and wires (routed up to M7, the
# block's abstract obstructs M6 and M7 and the top's grid cannot reach the block's M5 pins: PDN-0006)
export PDN_TCL            = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER  = M5
# the pins: the ports to the DQ's analog slice on the lower edge, the rest on the upper (flow/run.py block_pins_tcl,
# written into the run's folder from the one list of those ports that the top's pins use too), so
# that the top's die edge beside the macro and its band each see one edge of the block
export PRE_IO_PLACEMENT_TCL = $(IPAM_BLOCK_PINS_TCL)
# 40 % of the core (45 before): the block's router makes two full passes and a few short ones on 2 cores (8 to 9
# minutes at 30 and 40 %); its first pass leaves 1,470 to 1,680 violations at 30, 35 or 40 %, on M2 at the cells'
# pins, so a sparser block buys little more
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
# a site of padding on each side of every cell: the router's pin access, run twice (global and detailed routing),
# then finds a few patterns of neighbours instead of every abutment (48 s -> 7 s each time on 2 cores); the first
# pass's violations stay as they are (1,520 against 1,473 without)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# run time: the last-gasp repair (a final pass of every remaining setup repair move over the whole block) is left
# out; a block that needs it misses its slack, which the bench prints and the rows judge
export SKIP_LAST_GASP     = 1
