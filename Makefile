CELLS     := bias track_hold ladder comparator ota mdac phases
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON    ?= python3

.PHONY: all deps netlist rtl convert test signoff clean

all: netlist rtl

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# LEAF CELLS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

# LOGIC
rtl: build/rtl/adc8_logic.vvp

build/rtl/adc8_logic.vvp: rtl/adc8_sequencer.sv rtl/adc8_correction.sv rtl/adc8_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s adc8_logic $^

# CONVERTER AT TYPICAL
convert: all deps
	signoff sim signoff/adc8.toml convert --corner tt
	@grep -h '^sample' build/signoff/adc8.sim.convert/spec/convert/tt/post.log

test: all deps
	$(PYTHON) -m pytest -q tests

signoff: all deps
	signoff run signoff/adc8.toml

clean:
	rm -rf build
