# hubphotocounter

CELLS := pc_bias pc_core pc_comparator pc_phases
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COUNTER := build/rtl/pc_frame_counter.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist rtl layout plots frames frame1024 crossings test pytest signoff clean

all: frames

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist_cell
	scripts/netlist_cell $< build/netlist

# pc_core drawn, and the schematic that its layout is compared with: the estimated wire loads
# (cparasitic) are left out of that one, as the extraction gives the drawn wires
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/pc_core.gds build/netlist/pc_core_drawn.spice

build/layout/pc_core.gds: layout/pc_core.tcl
	@mkdir -p $(dir $@)
	LAYOUT_DIR=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

build/netlist/pc_core_drawn.spice: build/netlist/pc_core.spice
	grep -v ' cparasitic ' $< > $@

# The datasheet's picture of the drawn core (committed; made from the layout by this target)
plots: build/layout/pc_core.gds
	klayout -zz -r scripts/plot_layout.py -rd gds=$< -rd png=doc/pc_core_layout.png

rtl: $(COUNTER)

$(COUNTER): rtl/pc_frame_counter.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Typical whole-circuit frames
frames: netlist rtl layout
	signoff sim signoff/photocounter.toml frame128 --corner tt

# The 1024-clock transistor frames at typical, one run for each input (outside CI; about half an hour
# of one core for each of the five runs)
frame1024: netlist rtl layout
	signoff sim benches/long/frame1024.toml frame1024 --corner tt --at iin=1,4,8,16,31 -j 5 --out build/frame1024
	python3 scripts/frame1024.py build/frame1024

# The converter's benches at the three crossings of the ranges, one thread a run (outside CI; about
# three and a half hours of one core, 45 minutes on six), then the dark frame's ten mismatch samples at
# the crossing where the frame starts lowest, given by CROSSING_SAMPLES. signoff sim also judges the typical-only rows (inl_typ,
# fullscale_fill_typ) at the crossings, where they are not limits, so its exit status does not stop the
# mismatch samples; doc/crossings.md holds each figure against the every-corner limits
CROSSINGS := ff_hot_lowv,ss_bcs,ff_wcs
CROSSING_SAMPLES ?= ss_bcs
CROSSING_BENCHES := frame_start frame128 dark128 overload packet integrator_loop comparator phases bias_startup
crossings: netlist rtl layout
	-signoff sim benches/long/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings
	signoff sim benches/long/crossings.toml dark128 --corner $(CROSSING_SAMPLES) --samples 10 -j 6 --out build/crossings_mismatch

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlist rtl layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build

# Frame counter testbench and flow
.PHONY: logic_bench logic_flow

logic_bench:
	python3 scripts/logic_bench.py

logic_flow:
	python3 flow/run_flow.py
