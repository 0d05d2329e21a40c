PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := qugdi_fa_cmos28_1
KIT_CELLS := sg13g2_inv_1 sg13g2_xor2_1 sg13g2_mux2_1
FASTEST := qugdi_fa_cmos28_1
CORNERS := typ_1p20V_25C slow_1p08V_125C typ_0p80V_25C
TYPICAL := typ_1p20V_25C
RCA16 := cmos28 kit
CORES := $(shell nproc)

VENV := build/venv
RUN := $(VENV)/bin/python
READY := $(VENV)/ready

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/qugdi_%.lib)
DATASHEETS := $(CELLS:%=build/datasheets/%.rst)
LAYOUT := $(foreach module,__init__ rules layers netlist plan template devices placer router cell,qugdi/$(module).py)
SOURCES := $(LAYOUT) tech/sg13g2_rules.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl cells/$(cell)/plan.toml)

.PHONY: all machine gds cells verilog extract lib datasheet-sources datasheets views sampler blocks check test signoff toggle lowvdd study pass-levels carry-balance clean

all: machine cells verilog extract lib datasheet-sources sampler

# what the machine must have, named before anything runs
machine:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds the kit ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH; the benches and tests simulate with it" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "$(SIGNOFF) is not on PATH; the project needs it to extract and sign off" >&2; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME=$(FLOW_HOME) holds no OpenROAD-flow-scripts; the blocks are placed and routed with it" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "openroad is not on PATH; ORFS and the blocks' timing need it" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not on PATH; the tests simulate the blocks' netlists with it" >&2; exit 1; }

# python environment, made once from the pinned requirements
$(READY): requirements.txt | machine
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

$(GDS) &: $(SOURCES) | $(READY)
	$(RUN) -m qugdi.cell $(CELLS) --gds build/gds

cells: build/lef/qugdi.lef

build/lef/qugdi.lef: $(GDS) qugdi/lef.py
	$(RUN) -m qugdi.lef $(CELLS) --gds build/gds --out build/lef

verilog: build/verilog/qugdi.v

build/verilog/qugdi.v: build/lib/qugdi_$(TYPICAL).lib qugdi/__init__.py qugdi/verilog.py qugdi/function.py qugdi/liberty.py qugdi/netlist.py $(foreach cell,$(CELLS),cells/$(cell)/function.toml cells/$(cell)/$(cell).cdl) | $(READY)
	$(RUN) -m qugdi.verilog $(CELLS) --liberty $< --out $@

extract: $(EXTRACTED) $(KIT_EXTRACTED)

build/extracted/%.spice: build/gds/%.gds signoff/qugdi.toml | machine
	$(SIGNOFF) extract signoff/qugdi.toml $*

# the kit's cells of the toggle chains, extracted from the kit's own layout
build/extracted/sg13g2_%.spice: | machine
	$(SIGNOFF) extract signoff/qugdi.toml sg13g2_$*

# Liberty at every corner, one ngspice process a table, one worker a core, and the worst miss of
# interpolation between grid points on the fastest cell's carry arc
lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) build/lef/qugdi.lef signoff/qugdi.limits.toml qugdi/__init__.py qugdi/characterise.py qugdi/spice.py qugdi/function.py qugdi/liberty.py qugdi/lef.py qugdi/netlist.py $(foreach cell,$(CELLS),cells/$(cell)/function.toml cells/$(cell)/$(cell).cdl) | $(READY)
	@$(call TIMED,$(RUN) -m qugdi.characterise $(CELLS) $(CORNERS:%=--corner %) --out build/lib \
		--centres $(FASTEST) CI CO --centre-corner $(TYPICAL),lib)

# datasheets from the Liberty of every corner, committed by make datasheets
datasheet-sources: $(DATASHEETS)

$(DATASHEETS) &: $(LIBS) build/lef/qugdi.lef qugdi/datasheet.py qugdi/liberty.py qugdi/lef.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | $(READY)
	$(RUN) -m qugdi.datasheet $(CELLS) $(CORNERS:%=--corner %) --lib build/lib --out build/datasheets

datasheets: datasheet-sources
	mkdir -p doc/datasheets
	cp build/datasheets/* doc/datasheets/

# blocks through ORFS, each in a work folder of its own under build/blocks/work, its results copied
# to build/blocks/NAME. The logs up to the floorplan are checked before the flow goes on, because
# ORFS routes a cell that has no Liberty and exits 0. MAKEFLAGS is cleared so that ORFS sees none of this make's.
BLOCK_RESULTS := 6_final.odb 6_final.gds 6_final.spef 6_final.sdc 6_final.v
BLOCK_METRICS := 6_report.json 5_2_route.json
FLOW_LOGS := 1_synth.log 2_1_floorplan.log
BLOCK_LIBERTY := build/lib/qugdi_$(TYPICAL).lib build/lib/qugdi_slow_1p08V_125C.lib
ORFS = { MAKEFLAGS= make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/$(2)/config.mk \
	WORK_HOME=$(CURDIR)/build/blocks/work/$(1) NUM_CORES=$(CORES) $(3) >> build/blocks/work/$(1)/flow.txt 2>&1 || \
	{ tail -n 30 build/blocks/work/$(1)/flow.txt; echo "ORFS failed on $(1); its output is in build/blocks/work/$(1)/flow.txt" >&2; false; }; }
FLOW = rm -rf build/blocks/work/$(1) build/blocks/$(1) && mkdir -p build/blocks/work/$(1) build/blocks/$(1) && \
	$(call ORFS,$(1),$(2),$(3) floorplan) && \
	$(RUN) -m qugdi.blocks guard $(FLOW_LOGS:%=build/blocks/work/$(1)/logs/ihp-sg13g2/$(1)/base/%) \
		--liberty build/lib/qugdi_$(TYPICAL).lib && \
	$(call ORFS,$(1),$(2),$(3)) && \
	cp $(BLOCK_RESULTS:%=build/blocks/work/$(1)/results/ihp-sg13g2/$(1)/base/%) \
		$(BLOCK_METRICS:%=build/blocks/work/$(1)/logs/ihp-sg13g2/$(1)/base/%) build/blocks/$(1)/
BLOCK_INPUTS := $(GDS) build/lef/qugdi.lef $(BLOCK_LIBERTY) blocks/library.mk qugdi/blocks.py | $(READY)

sampler: build/blocks/sampler/6_final.odb

build/blocks/netlists/sampler.v: signoff/qugdi.toml qugdi/blocks.py qugdi/netlist.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl) | $(READY)
	$(RUN) -m qugdi.blocks sampler signoff/qugdi.toml --name sampler --out $@

build/blocks/sampler/6_final.odb: build/blocks/netlists/sampler.v blocks/sampler/config.mk blocks/sampler/constraint.sdc $(BLOCK_INPUTS)
	@$(call TIMED,$(call FLOW,sampler,sampler,),blocks)

# the 16-bit adders of each topology, built by make blocks and make study, never by make or CI
RCA16_BLOCKS := $(RCA16:%=build/blocks/rca16_%/6_final.odb)

build/blocks/netlists/rca16_kit.v: qugdi/blocks.py | $(READY)
	$(RUN) -m qugdi.blocks rca kit --name rca16_kit --out $@

# one rule a topology, since a pattern rule fills only the first % of a prerequisite
define RCA16_NETLIST
build/blocks/netlists/rca16_$(1).v: qugdi/blocks.py qugdi/netlist.py cells/qugdi_fa_$(1)_1/qugdi_fa_$(1)_1.cdl | $(READY)
	$(RUN) -m qugdi.blocks rca qugdi_fa_$(1)_1 --name rca16_$(1) --out $$@
endef
$(foreach topology,$(filter-out kit,$(RCA16)),$(eval $(call RCA16_NETLIST,$(topology))))

build/blocks/rca16_%/6_final.odb: build/blocks/netlists/rca16_%.v blocks/rca16/config.mk blocks/rca16/constraint.sdc $(BLOCK_INPUTS)
	@$(call TIMED,$(call FLOW,rca16_$*,rca16,TOPOLOGY=$*),block rca16_$*)

# each RCA16 as the study signs it off: the netlist of every instance, fillers and decaps too, from
# its database, and the schematic written from that netlist with the kit's CDL and ours
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
CELL_CDLS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)

define RCA16_SCHEMATIC
build/blocks/rca16_$(1)/instances.v: build/blocks/rca16_$(1)/6_final.odb blocks/netlist.tcl | machine
	QUGDI_ODB=$$< QUGDI_NETLIST=$$@ openroad -no_init -exit blocks/netlist.tcl > build/blocks/rca16_$(1)/instances.txt 2>&1 || \
		{ cat build/blocks/rca16_$(1)/instances.txt; rm -f $$@; false; }

build/blocks/rca16_$(1)/rca16_$(1).cdl: build/blocks/rca16_$(1)/instances.v qugdi/schematic.py $(CELL_CDLS) | $(READY)
	$(RUN) -m qugdi.schematic $$< --cdl $(KIT_CDL) $(CELL_CDLS:%=--cdl %) --out $$@
endef
$(foreach topology,$(RCA16),$(eval $(call RCA16_SCHEMATIC,$(topology))))
RCA16_SCHEMATICS := $(foreach topology,$(RCA16),build/blocks/rca16_$(topology)/rca16_$(topology).cdl)

# the adders' figures at the typical corner, STA with the kit's own Liberty under PDK_ROOT and ours
blocks: sampler $(RCA16_BLOCKS)
	$(RUN) -m qugdi.blocks figures $(RCA16:%=build/blocks/rca16_%) --out build/blocks/figures.json \
		--liberty $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(TYPICAL).lib --liberty build/lib/qugdi_$(TYPICAL).lib

# committed views, copied from the build
views: cells verilog lib
	cp build/lef/qugdi.lef build/lef/qugdi_site.lef lef/
	mkdir -p lib
	cp $(LIBS) lib/
	cp build/verilog/qugdi.v verilog/

check: machine test signoff

# each stage prints its minutes, for the CI log
TIMED = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(awk -v s=$$(( $$(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }') min"; exit $$status

test: all
	@$(call TIMED,$(RUN) -m pytest -q tests,pytest)

signoff: cells verilog lib | $(READY)
	@$(call TIMED,$(SIGNOFF) run signoff/qugdi.toml,signoff)

# the toggle bench outside sign-off: the fastest cell's chain beside the kit chain
toggle: $(EXTRACTED) $(KIT_EXTRACTED) | $(READY)
	@$(call TIMED,$(RUN) -m qugdi.toggle table $(FASTEST) --vdd 1.2 --vdd 0.8,toggle)

lowvdd: $(EXTRACTED) $(KIT_EXTRACTED) | $(READY)
	@$(call TIMED,$(RUN) -m qugdi.toggle table $(FASTEST) --vdd 1.2 --vdd 0.8 --vdd 0.6,lowvdd)

# the study configuration run whole, the kit chain's figures kept by corner, and the cell chains
# beside the block chains
study: cells verilog lib blocks $(RCA16_SCHEMATICS) | $(READY)
	@$(call TIMED,$(SIGNOFF) run signoff/qugdi_study.toml,study)
	$(RUN) -m qugdi.toggle record build/signoff/qugdi_study --out benches/kit_chain.toml
	$(RUN) -m qugdi.toggle chains build/signoff/qugdi_study --chain qugdi_fa_cmos28_1 cmos28_toggle rca16_cmos28_toggle \
		--chain kit kit_toggle rca16_kit_toggle

# one ngspice run on one thread in its own folder, with the kit's .spiceinit
SPICE_RUN = cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)/ && \
	echo 'set num_threads=1' >> $(1)/.spiceinit && \
	(cd $(1) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(2) > run.txt 2>&1)

# weak levels of GDI pass devices, the second review's case 2
pass-levels: machine
	for vdd in 0.8 1.2; do \
	  mkdir -p build/pass_levels/$$vdd && \
	  sed "s/^\.param vdd=.*/.param vdd=$$vdd/" benches/pass_levels.sp > build/pass_levels/$$vdd/deck.sp && \
	  $(call SPICE_RUN,build/pass_levels/$$vdd,deck.sp) && \
	  echo "vdd = $$vdd" && grep -E '^(one|zero)_' build/pass_levels/$$vdd/run.txt || exit 1; \
	done

# ripple delays of the extracted 28T adder, the reason for its sizes
carry-balance: build/extracted/qugdi_fa_cmos28_1.spice
	mkdir -p build/benches/carry_balance
	$(call SPICE_RUN,build/benches/carry_balance,../../../benches/carry_balance.sp)
	grep -E '_co_(rise|fall) +=' build/benches/carry_balance/run.txt

clean:
	rm -rf build
