CELLS     := bias track_hold ladder comparator ota mdac phases
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
DRAWN     := ota mdac
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))
PYTHON    ?= python3

.PHONY: all deps netlist rtl layout convert test signoff untrimmed-spread trim-corners crossings pictures clean

all: netlist rtl layout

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

# LAYOUT
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@

# The layout pictures in doc/ are made here, with the klayout module of $(PYTHON_EXE).
pictures: layout
	$(PYTHON_EXE) layout/png.py build/gds/mdac.gds doc/mdac_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/ota.gds doc/ota_layout.png --width 500

# LOGIC
rtl: build/rtl/adc8_logic.vvp

build/rtl/adc8_logic.vvp: rtl/adc8_sequencer.sv rtl/adc8_correction.sv rtl/adc8_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s adc8_logic $^

# CONVERTER AT TYPICAL
convert: all deps
	signoff sim signoff/adc8.toml convert --corner tt
	@grep -h '^sample\|^model sample\|_lsb = ' build/signoff/adc8.sim.convert/spec/convert/tt/command.log

test: all deps
	$(PYTHON) -m pytest -q tests

signoff: all deps
	signoff run signoff/residue.toml
	signoff run signoff/adc8.toml

# RECORDED SWEEPS
# Longer than CI allows. Their results are kept with the design notes in doc/.
untrimmed-spread: all deps
	signoff sim signoff/adc8.toml untrimmed --corner tt --samples 200 2>&1 | tee build/untrimmed-spread.log
	$(PYTHON) -m adc8.spread build/signoff/adc8.sim.untrimmed/spec/untrimmed untrimmed_lsb | tee -a build/untrimmed-spread.log

trim-corners: all deps
	for corner in ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/adc8.toml trim --corner $$corner --samples 20 || exit 1; \
	  $(PYTHON) -m adc8.spread build/signoff/adc8.sim.trim/spec/trim offset_lsb || exit 1; \
	done 2>&1 | tee build/trim-corners.log

CROSSING_BENCHES := ota_open trim_loop loop settle noise startup lockup comparator_tb comparator_offset track_hold_tb ladder_tb phases_tb
CROSSINGS        := ss_cold_lowrc ss_hot_lowrc ff_hot_low ff_hot_highrc ff_cold_highrc

# One worker for each crossing, each with its own copy of the configuration, so that their run
# folders stay apart. The copies keep the library and benches and drop the rows.
crossings: all deps
	for corner in $(CROSSINGS); do \
	  sed -e 's#^include = .*#include = "sweeps/crossings.corners.toml"#' -e '/^\[\[spec\]\]/,/^$$/d' \
	    -e '/^\[\[fault\]\]/,/^$$/d' signoff/adc8.toml > build/crossings_$$corner.toml; \
	  ( for bench in $(CROSSING_BENCHES); do signoff sim build/crossings_$$corner.toml $$bench --corner $$corner; done \
	    > build/crossings_$$corner.log 2>&1 ) & \
	done; wait
	cat $(addprefix build/crossings_,$(addsuffix .log,$(CROSSINGS)))

clean:
	rm -rf build
