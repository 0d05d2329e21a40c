# ORFS design configuration of the sampler, every row cell of signoff/qugdi.toml between flops
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(BLOCK_DIR)/../library.mk

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sampler
export DESIGN_NICKNAME = $(DESIGN_NAME)

export SYNTH_NETLIST_FILES = $(QUGDI_BUILD)/blocks/netlists/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

export CORE_UTILIZATION ?= 50
export OR_SEED = 1
