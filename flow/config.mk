export PLATFORM    = asap7
export DESIGN_NAME = smd_ctrl

export VERILOG_FILES      = rtl/smd_ctrl.sv
export SDC_FILE           = flow/smd_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The core is built on the kit's low-threshold devices, and the logic maps to the same.
export ASAP7_USE_VT = LVT

# ADDERS
# The platform maps every adder to a ripple chain of its full-adder cells. Left to Yosys's own
# techmap, adders and comparators get Brent-Kung carry trees, and the quadrature decode, a
# multiply, two adds and a division by NF in one ckdiv period, fits the period at the slow corner.
export ADDER_MAP_FILE =

# CELLS
# The router's VIA12 pads on some pins of OAI21x1, AOI21x1 and AO31x2 overhang the pin and
# come within KLayout's M1 corner spacing of the next pin (M1.S.6, M1.S.4-5), a rule that
# the tech LEF does not carry. AO211x2's own layout breaks GATE.ACTIVE.S.4. The platform
# assigns DONT_USE_CELLS outright after this file is read, so the whole list is given here,
# the platform's entries first.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
	OAI21x1_ASAP7_75t_* AOI21x1_ASAP7_75t_* AO31x2_ASAP7_75t_* AO211x2_ASAP7_75t_*

# CORNERS
# Synthesis maps at the slow corner, and every repair sees both corners.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# TIMING REPAIR
# Port budgets count from the built tree, so the post-tree repair runs in post_cts.tcl
# after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export SMD_SDC                = flow/smd_ctrl.sdc
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20

# CLOCK TREE
# ORFS's own arguments less the insertion delay, so that no delay buffer balances the two port
# flops on ckdiv against the clock gates' subtrees: those buffers run in standby.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
