BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
EGRET_BUILD ?= $(abspath $(BLOCK_DIR)/../build)
include $(BLOCK_DIR)/flow.mk

# The platform is named after the kit, whose KLayout layer map the flow finds by that name.
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(EGRET_BUILD)/platform
export SYNTH_NETLIST_FILES = $(EGRET_BUILD)/block/egret_gray8.v
