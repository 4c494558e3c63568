# acacolumnsar build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := cicell_pd cicell_pu trim_bank cidac_array sample_tg preamp strongarm level_shifter inject_window
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl column test signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem fails now and then when HOME has no .xschem, so the folder is made first
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

RTL := rtl/acacolumnsar_seq.sv rtl/acacolumnsar_cosim.sv

# compile check, a synthesis check, and the image for d_cosim with reset trims
rtl: build/rtl/acacolumnsar_cosim.vvp

build/rtl/acacolumnsar_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s acacolumnsar_cosim $(RTL)
	yosys -q -p 'read_slang rtl/acacolumnsar_seq.sv; synth -top acacolumnsar_seq; check -assert'

test:
	tclsh tests/run.tcl

# one conversion run of the whole column at the typical corner, four inputs across range
column: netlists rtl
	signoff sim signoff/acacolumnsar.toml column --corner tt --at temp=27 | tee build/column_tt.log

# the whole sign-off, as CI runs it
signoff: netlists rtl
	signoff run signoff/acacolumnsar.toml

# the crossed corners of supply, temperature and passives, judged by signoff run on their own
# configuration, which CI does not run (14.6 min on 8 cores and 77.6 min of CPU on 2026-12-22)
.PHONY: crossed
crossed: netlists
	@mkdir -p build
	set -o pipefail; signoff run crossed/acacolumnsar_crossed.toml -v 2>&1 | tee build/crossed.log
