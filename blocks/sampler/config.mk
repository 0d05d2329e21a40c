# ORFS design configuration of the sampler, every row cell of signoff/qugdi.toml between flops
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
QUGDI_ROOT := $(abspath $(BLOCK_DIR)/../..)
QUGDI_BUILD ?= $(QUGDI_ROOT)/build

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sampler
export DESIGN_NICKNAME = $(DESIGN_NAME)

export SYNTH_NETLIST_FILES = $(QUGDI_BUILD)/blocks/netlists/$(DESIGN_NAME).v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# the library: site LEF first, then the cells
export ADDITIONAL_LEFS = $(QUGDI_BUILD)/lef/qugdi_site.lef $(QUGDI_BUILD)/lef/qugdi.lef
export ADDITIONAL_GDS = $(wildcard $(QUGDI_BUILD)/gds/qugdi_*.gds)
export ADDITIONAL_SITES = qugdi_dh
export ADDITIONAL_TYP_LIBS = $(QUGDI_BUILD)/lib/qugdi_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(QUGDI_BUILD)/lib/qugdi_slow_1p08V_125C.lib

export CORE_UTILIZATION ?= 50
export OR_SEED = 1
