# th_cal, the track-and-hold's calibration logic, through the stock OpenROAD flow on sky130hd.
# flow/run.sh passes PROJECT_ROOT (the project's root, absolute) on the make command line.
ifeq ($(strip $(PROJECT_ROOT)),)
  $(error PROJECT_ROOT is not set: run the flow through flow/run.sh)
endif

export DESIGN_NAME = th_cal
export PLATFORM    = sky130hd

# The stock Yosys frontend reads th_cal.sv (checked equal to read_slang's reading with equiv_*).
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/th_cal.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/th_cal.sdc

# About 300 logic cells (2,800 um2 placed): a core of about 88 um square, wide enough for
# the kit's met4/met5 straps.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Timing corners. The stock flow repairs every corner listed here, and its final report
# gives the worst slack over all of them.
# sky130hd ships no 125 C Liberty: the slow corners are timed with the nearest views,
# ss at 1.60 V and 100 C and at -40 C, so timing at 125 C junction is not covered
# (about 25 C beyond the hot view; at 1.60 V the -40 C view is the slower one for this
# logic); the fast corner is ff at 1.95 V and -40 C.
# Two Liberty files in one corner would leave only the last one in force (OpenSTA keeps one
# view of a cell for each corner), so the cold slow view gets a corner of its own.
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS              = slow slow_cold fast
export SLOW_LIB_FILES       = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES  = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES       = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair setup and hold to 50 ps beyond zero, so that routing and the final extraction keep
# them positive.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Clock tree on the gated clock only. clk itself reaches just pd's two synchroniser flip-flops
# and the clock gate, which need no tree; the stock tree there (clkbuf_16 stages and the delay
# buffers that match the gated branch's latency) would keep running in power-down, about
# 120 uA at 100 MHz against the IP's 50 uA. The flow's hold repair takes up the skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk

# The SDC times every port against clk at the clk port (the analog cells take clk there too),
# not against the mean register arrival, so the flow's own repair after the clock tree serves
# and no POST_CTS_TCL re-reading of the SDC is needed.

# Let ABC build the adder of the final code from gates: the kit's fa/ha cells gave the
# longest path at the cold slow corner.
export ADDER_MAP_FILE :=
