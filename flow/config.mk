FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trsw_seq
export DESIGN_NICKNAME = trsw_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trsw_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both corners: slow is hot at the lowest supply, fast is cold at the highest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 45 cells: a 60 um die with room for the met4 and met5 straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# pins where the macro's straps land
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# magic's full rules flag licon.8a in the kit's drawn clkdlybuf4s15 cells, which the macro's drc
# runs on, so hold repair uses other buffers
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
