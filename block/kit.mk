BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
EGRET_BUILD ?= $(abspath $(BLOCK_DIR)/../build)
include $(BLOCK_DIR)/flow.mk

export PLATFORM = ihp-sg13g2
export SYNTH_NETLIST_FILES = $(EGRET_BUILD)/block_kit/egret_gray8.v
# The kit's power grid wants a core of 100 um or more for its ring, so the block's own grid is used.
export PDN_TCL = $(EGRET_BUILD)/platform/pdn.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
