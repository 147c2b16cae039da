SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/hadsece_seq.sv rtl/hadsece_seq_ngspice.sv

.PHONY: all rtl layout harvest test clean

all: rtl layout

# SEQUENCER VIEW FOR NGSPICE
rtl: build/rtl/hadsece_seq.vvp

build/rtl/hadsece_seq.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# LAYOUT
# Each block is drawn by its own Magic script from the kit's device generators. Built cells are
# removed first, because Magic's load would silently reuse a stale one.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && $(MAGIC) $(abspath $<) </dev/null
	test -s $@

# MAIN JOB
harvest: rtl
	$(SIGNOFF) sim signoff/hadsece.toml harvest --corner tt

# TESTS
test: rtl layout
	tclsh tests/run.tcl

clean:
	rm -rf build
