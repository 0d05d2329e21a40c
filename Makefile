PYTHON ?= python3
CELLS := qugdi_fa_cmos28_1
SIGNOFF ?= signoff

GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard qugdi/*.py) tech/sg13g2_rules.toml $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl cells/$(cell)/plan.toml)

.PHONY: all gds cells verilog views check test signoff clean

all: views

gds: $(GDS)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m qugdi.cell $(CELLS) --gds build/gds

cells: build/lef/qugdi.lef

build/lef/qugdi.lef: $(GDS) qugdi/lef.py
	$(PYTHON) -m qugdi.lef $(CELLS) --gds build/gds --out build/lef

verilog: build/verilog/qugdi.v

build/verilog/qugdi.v: qugdi/verilog.py qugdi/netlist.py $(foreach cell,$(CELLS),cells/$(cell)/function.toml cells/$(cell)/$(cell).cdl)
	$(PYTHON) -m qugdi.verilog $(CELLS) --out $@

# committed views, copied from the build
views: cells verilog
	cp build/lef/qugdi.lef build/lef/qugdi_site.lef lef/
	cp build/verilog/qugdi.v verilog/

check: test signoff

# each stage prints its minutes, for the CI log
TIMED = start=$$(date +%s); $(1); status=$$?; \
	echo "stage $(2): $$(awk -v s=$$(( $$(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }') min"; exit $$status

test:
	@$(call TIMED,$(PYTHON) -m pytest -q tests,pytest)

signoff: cells verilog
	@$(call TIMED,$(SIGNOFF) run signoff/qugdi.toml,signoff)

clean:
	rm -rf build
