# chopgen on the stock flow

export DESIGN_NAME = chopgen
export DESIGN_NICKNAME = chopgen
export PLATFORM = ihp-sg13g2

# Place the synthesised netlist as it is
# The analog benches simulate this netlist, so the flow must not resize,
# buffer or remove any of its cells or nets.
export VERILOG_FILES = $(CHOPGEN_NETLIST)
export SYNTH_NETLIST_FILES = $(CHOPGEN_NETLIST)
export SDC_FILE = $(CHOPGEN_FLOW)/chopgen.sdc
export PRE_FLOORPLAN_TCL = $(CHOPGEN_FLOW)/keep_netlist.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0

# Time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of about 100 um, far more than the cells need.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# Tracks on the cells' grid
export MAKE_TRACKS = $(CHOPGEN_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CHOPGEN_FLOW)/fastroute.tcl

# Build no clock tree
# The clock reaches the six flops through the two hand-placed inverters
# (clk_n and clk_buf), which the tree builder would otherwise rewire.
export CTS_ARGS = -clk_nets clk
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
