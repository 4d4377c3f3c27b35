# OpenROAD-flow-scripts configuration of the SARA block (the 16-bit shift/rotate block, P1-P4), platform
# ihp-sg13g2.  Run from the repository root by `make -C block` or budl.block:
#
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/orfs/config.mk \
#        WORK_HOME=$PWD/build/block/orfs SARA_DESIGN=static SARA_LIBSET=budl
#
# SARA_DESIGN  static | dynamic   (block/sara.v's tops: sara_static, the static
#              version; sara_dynamic, the D3L, In-pair D3L, Domino and exerciser
#              arrays side by side, each with its own registers, control and ports)
# SARA_LIBSET  kit | budl   (static only: the shipped library alone, or with
#              Budl's cells; the dynamic design always needs Budl's)
# BUDL_LEF, BUDL_GDS, BUDL_TYP_LIB, BUDL_SLOW_LIB: Budl's views (defaults:
#              the repository's lef/, build/gds/, lib/)
# SARA_REGISTERS: the file defining module sara_dff (the register cell)
# SARA_CAPTURE_EDGE  rise | fall   (the registers' capture edge, from which
#              sara.sdc counts the I/O delays: fall for Budl's falling-edge
#              flip-flops; budl.block_synth.capture_edge reads it from the cells)
# DESIGN_NICKNAME: budl.block_orfs names a run with other registers than the
#              design's own (sara_dynamic_budl_kit_registers)

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUDL_ROOT := $(abspath $(BLOCK_DIR)/..)

export SARA_DESIGN ?= static
export SARA_LIBSET ?= budl
ifneq ($(SARA_DESIGN),static)
  override SARA_LIBSET = budl
endif

export DESIGN_NAME = sara_$(SARA_DESIGN)
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = sara_$(SARA_DESIGN)_$(SARA_LIBSET)

# Each design's own registers: the kit's for the static version, Budl's falling-edge
# flip-flops for the dynamic one (budl.block_synth.Registers).
ifeq ($(SARA_DESIGN),static)
  export SARA_REGISTERS ?= $(BLOCK_DIR)/sara_regs_kit.v
  export SARA_CAPTURE_EDGE ?= rise
else
  export SARA_REGISTERS ?= $(BLOCK_DIR)/sara_regs_budl.v
  export SARA_CAPTURE_EDGE ?= fall
endif
export VERILOG_FILES = $(BLOCK_DIR)/sara.v $(SARA_REGISTERS)
# sara.v includes sara_version.vh from its own folder.
export VERILOG_INCLUDE_DIRS = $(BLOCK_DIR)
export SDC_FILE = $(BLOCK_DIR)/sara.sdc

# Budl's views, as variables so that a run can point at any build of them.
BUDL_CELLS = budl_qmux_1 budl_qmux_2 budl_qmux_4 budl_d3lqmux_1 budl_d3lqmux_2 \
             budl_d3lqmuxin_1 budl_d3lqmuxin_2 budl_dominoqmux_1 budl_dominoqmux_2 budl_d3lif_1 \
             $(sort $(shell sed -n 's/^ *\(budl_[a-z0-9_]*\) .*/\1/p' $(SARA_REGISTERS)))
export BUDL_LEF ?= $(BUDL_ROOT)/lef/budl.lef
export BUDL_GDS ?= $(foreach c,$(BUDL_CELLS),$(BUDL_ROOT)/build/gds/$(c).gds)
export BUDL_TYP_LIB ?= $(BUDL_ROOT)/lib/budl_typ_1p20V_25C.lib
export BUDL_SLOW_LIB ?= $(BUDL_ROOT)/lib/budl_slow_1p08V_125C.lib

ifeq ($(SARA_LIBSET),budl)
  BUDL_MISSING = $(filter-out $(wildcard $(BUDL_LEF) $(BUDL_GDS) $(BUDL_TYP_LIB) $(BUDL_SLOW_LIB)), \
                              $(BUDL_LEF) $(BUDL_GDS) $(BUDL_TYP_LIB) $(BUDL_SLOW_LIB))
  ifneq ($(strip $(BUDL_MISSING)),)
    $(error SARA $(SARA_DESIGN) with Budl's cells needs $(BUDL_MISSING); run make cells, python -m budl.views and budl lib, or use SARA_LIBSET=kit for the static version)
  endif
  # ADDITIONAL_LIBS does not reach timing on this platform: the per-corner variables do.
  export ADDITIONAL_LEFS += $(BUDL_LEF)
  export ADDITIONAL_GDS += $(BUDL_GDS)
  export ADDITIONAL_TYP_LIBS += $(BUDL_TYP_LIB)
  export ADDITIONAL_SLOW_LIBS += $(BUDL_SLOW_LIB)
endif

# Liberty gives the dynamic cells only their function: no mapping or resizing
# may put one where static logic is meant (nor swap a dynamic one for a static one).
ifeq ($(SARA_DESIGN),static)
  export DONT_USE_CELLS += budl_d3l* budl_domino*
  # Keeping the qmux hierarchy gave the smaller and faster mapping (reports/block.md).
  export SYNTH_KEEP_MODULES = sara_qmux
else
  export DONT_USE_CELLS += budl_*
endif

# The dynamic design's four arrays in about four times the static core's area, at about its
# utilisation (37-41 % for one array, reports/block.md).
ifeq ($(SARA_DESIGN),static)
  export DIE_AREA = 0 0 150 150
  export CORE_AREA = 20 20 130 130
else
  export DIE_AREA = 0 0 260 260
  export CORE_AREA = 20 20 240 240
endif
# The platform's placement density (0.65, its config.mk) in every version: each signs off
# there (DRC 0, LVS match, routed Icarus; measured on 2 cores, reports/block.md).
# No cell padding in any version (the platform's default, 0): every Budl cell keeps its
# shapes half a spacing rule from its sides, its pins' Metal1 a Via1 landing and half a
# spacing from them (a detailed-route access via there cannot crowd the neighbour), and
# its pins on the Metal1 x-tracks (specification figures blocks-unpadded, pins-on-tracks).
# Decap cells break the kit's M1.b; fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# Pin access once per run: the global-route step's pin_access stores every instance's access
# points in the database, and detailed routing reads them there (-no_pin_access) instead of
# working them out again.  On the five block versions this routes to the same DEF, byte for
# byte, and pin access was about two thirds of detailed routing's time.  The other arguments
# are those the flow's detail_route.tcl passes on this platform.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access
export CDL_FILE ?= $(BUDL_ROOT)/build/block/cdl/sara_cells.cdl
