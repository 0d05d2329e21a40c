# Take the library's folder when this file is read, since MAKEFILE_LIST grows with every later include.
QUGDI_LIBRARY := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
QUGDI_BUILD ?= $(QUGDI_LIBRARY)/build

# the library in an ORFS design for the ihp-sg13g2 platform, the site LEF first
export ADDITIONAL_LEFS = $(QUGDI_BUILD)/lef/qugdi_site.lef $(QUGDI_BUILD)/lef/qugdi.lef
export ADDITIONAL_GDS = $(wildcard $(QUGDI_BUILD)/gds/qugdi_*.gds)
export ADDITIONAL_SITES = qugdi_dh
export ADDITIONAL_TYP_LIBS = $(QUGDI_BUILD)/lib/qugdi_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(QUGDI_BUILD)/lib/qugdi_slow_1p08V_125C.lib
