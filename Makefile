SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
RTL := rtl/hadsece_seq.sv rtl/hadsece_seq_ngspice.sv

.DELETE_ON_ERROR:

.PHONY: all rtl layout extract plots datasheet harvest flow test crossings harvest-mismatch range-sweep ring-sweep track-mismatch clean

all: rtl layout extract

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

build/layout/%.mag: layout/%.tcl layout/lib/devices.tcl
	mkdir -p $(dir $@)
	rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && $(MAGIC) $(abspath $<) </dev/null
	test -s $@

# EXTRACTED NETLISTS
# The channel is simulated on the Magic extraction of each drawn block with its parallel fingers
# merged, because 2,000 single fingers slow every channel bench about three times.
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

extract: $(patsubst %,build/merged/%.spice,$(DRAWN))

build/merged/%.spice: build/layout/%.mag scripts/merge_fingers.tcl
	$(SIGNOFF) extract layout/extract.toml $*
	mkdir -p $(dir $@)
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# LAYOUT PICTURES
# The committed pictures in doc/ are made from the built layouts by doc/plot_layout.tcl.
plots: layout
	tclsh doc/plot_layout.tcl hadsece_nvc 560
	tclsh doc/plot_layout.tcl hadsece_diode 700

# MAIN JOB
harvest: rtl extract
	$(SIGNOFF) sim signoff/hadsece.toml harvest --corner tt

# SEQUENCER THROUGH THE STOCK FLOW
flow:
	tclsh flow/run.tcl build/flow

# DATASHEET CURVES
# Harvest runs at typical over V_STORE and over the beam's open-circuit amplitude, and one
# extraction's waveforms, drawn into doc/ by doc/plot_datasheet.tcl.
DATASHEET_RUNS := build/runs/datasheet_vstore.log build/runs/datasheet_vpoc.log \
  build/runs/datasheet_wave.log

datasheet: $(DATASHEET_RUNS)
	tclsh doc/plot_datasheet.tcl

build/runs/datasheet_vstore.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim signoff/hadsece.toml harvest --corner tt \
	  --at vstore0=0.8,1.0,1.2,1.5 -j 2 --out build/runs/datasheet_vstore

build/runs/datasheet_vpoc.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim signoff/hadsece.toml harvest --corner tt \
	  --at vpoc=1.4,1.6,2.0,2.4 -j 2 --out build/runs/datasheet_vpoc

build/runs/datasheet_wave.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim bench/datasheet.toml wave --corner tt -j 1 \
	  --out build/runs/datasheet_wave

# RECORDED RUNS
# Runs that CI does not repeat, one log each in build/runs/ for doc/runs.rst. They are
# independent, so `make -j8 NAME` runs them side by side. scripts/record.tcl keeps the log of a
# run whose rows miss, and fails a run that stops before its report.
CORNERS := tt ss_cold ff_hot
CROSSINGS := ff_hot_low ss_cold_rc_low ff_hot_rc_high
SHORTEST := track p1 pkd startup sece
RANGES := cp=17n,freq=160,count=38 cp=49n,freq=90,count=65 cp=17n,freq=90,count=38 \
  cp=49n,freq=160,count=65 vstore0=0.8 vstore0=1.5
RINGS := count=51 clock=4.04e6 clock=3.96e6 vstore0=0.8 vstore0=1.5 cp=17n,count=38 \
  cp=49n,count=65 cp=17n,count=51 cp=49n,freq=160,count=65,vstore0=1.5
at_flags = $(patsubst %,--at %,$(subst $(comma), ,$(1)))
comma := ,

CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(foreach b,$(SHORTEST),build/runs/crossing_$(b)@$(c).log))
MISMATCH_LOGS := $(foreach c,$(CORNERS),build/runs/mismatch_harvest_$(c).log)
RANGE_LOGS := $(foreach c,$(CORNERS),$(foreach p,$(RANGES),build/runs/range_$(c)@$(p).log))
RING_LOGS := $(foreach c,$(CORNERS),$(foreach p,$(RINGS),build/runs/ring_$(c)@$(p).log))

crossings: $(CROSSING_LOGS)
harvest-mismatch: $(MISMATCH_LOGS)
range-sweep: $(RANGE_LOGS)
ring-sweep: $(RING_LOGS)
track-mismatch: build/runs/track_300.log

build/runs/crossing_%.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim bench/crossings.toml $(firstword $(subst @, ,$*)) \
	  --corner $(lastword $(subst @, ,$*)) --samples 0 -j 1 --out build/runs/crossing_$*

build/runs/mismatch_harvest_%.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim bench/mismatch.toml harvest --corner $* \
	  --samples 10 -j 2 --out build/runs/mismatch_$*

build/runs/range_%.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim signoff/hadsece.toml range \
	  --corner $(firstword $(subst @, ,$*)) $(call at_flags,$(lastword $(subst @, ,$*))) \
	  --samples 0 -j 1 --out build/runs/range_$*

build/runs/ring_%.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim bench/ring.toml ring \
	  --corner $(firstword $(subst @, ,$*)) $(call at_flags,$(lastword $(subst @, ,$*))) \
	  --samples 0 -j 1 --out build/runs/ring_$*

# The schematic NVC, because one run of the extracted NVC costs three times as much.
build/runs/track_300.log: | rtl layout extract
	tclsh scripts/record.tcl $@ $(SIGNOFF) sim signoff/hadsece.toml track --corner tt \
	  --samples 300 --schematic --out build/runs/track_300

# TESTS
test: rtl layout extract
	tclsh tests/run.tcl

clean:
	rm -rf build
