# jester-trip build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
TCLSH ?= tclsh

TARGET := targets/brownout.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
XSCHEM_BENCH := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 0'
TOOL := $(wildcard tool/*.tcl tool/lib/*.tcl tool/views/*.tcl tool/check/*.tcl)

SIZES := build/brownout/sizes.tcl
NETLIST := build/netlist/brownout_divider.spice
PREAMP_NETLIST := build/netlist/brownout_preamp.spice
COMPARATOR_NETLIST := build/netlist/brownout_comparator.spice
BENCH_NETLIST := build/netlist/bench_offset.spice
GDS := build/gds/brownout_divider.gds
EXTRACTED := build/extracted/brownout_divider.spice

.PHONY: all size generated views netlist layout abstract extract check check-gm check-guard-ring tables test clean

all: views netlist layout abstract extract check check-gm check-guard-ring

# gm/ID tables, rebuilt when the kit's MOS models or the table code change
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
TABLES := build/tables/stamp

$(TABLES): $(wildcard $(MODELS)/sg13g2_moslv_*.lib) $(MODELS)/cornerMOSlv.lib tool/lib/gmid.tcl
	$(TCLSH) tool/sizer.tcl tables
	touch $@

tables: $(TABLES)

# Sizes, sizing notes and views from the target file
$(SIZES): $(TARGET) $(TOOL) $(TABLES)
	$(TCLSH) tool/sizer.tcl size $(TARGET) --out build/generated

size: $(SIZES)

generated: $(SIZES)
	$(TCLSH) tool/sizer.tcl views $(TARGET) --out build/generated

# Copy the generated views over the committed ones
views: generated
	mkdir -p xschem doc/brownout
	cp build/generated/xschem/*.sch build/generated/xschem/*.sym xschem/
	cp build/generated/doc/brownout/divider.md build/generated/doc/brownout/comparator.md doc/brownout/

# LVS netlist from the committed schematic
$(NETLIST): xschem/brownout_divider.sch xschem/brownout_divider.sym
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout_divider.spice xschem/brownout_divider.sch
	grep -q '^.subckt brownout_divider ' $@

$(PREAMP_NETLIST): xschem/brownout_preamp.sch xschem/brownout_preamp.sym
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout_preamp.spice xschem/brownout_preamp.sch
	grep -q '^.subckt brownout_preamp ' $@

$(COMPARATOR_NETLIST): xschem/brownout_comparator.sch xschem/brownout_comparator.sym xschem/brownout_preamp.sch \
		xschem/brownout_preamp.sym xschem/brownout_latch.sch xschem/brownout_latch.sym
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout_comparator.spice xschem/brownout_comparator.sch
	grep -q '^.subckt brownout_comparator ' $@
	! grep -q 'IS MISSING' $@

# Offset bench deck, which signoff runs on the extracted comparator
# xschem exits with status 10 on this bench although it writes the whole netlist, so the
# rule judges the netlist itself: the comparator's instance and the control block.
$(BENCH_NETLIST): xschem/bench_offset.sch xschem/brownout_comparator.sym
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	-$(XSCHEM_BENCH) -o build/netlist -N bench_offset.spice xschem/bench_offset.sch
	grep -q '^X1 .* brownout_comparator$$' $@
	grep -q '^\.control' $@
	grep -q '^\.endc' $@
	! grep -q 'IS MISSING' $@

CLOCKGEN_NETLIST := build/netlist/brownout_clockgen.spice
FLAG_NETLIST := build/netlist/brownout_flag.spice
TOP_NETLIST := build/netlist/brownout.spice

$(CLOCKGEN_NETLIST): xschem/brownout_clockgen.sch xschem/brownout_clockgen.sym
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout_clockgen.spice xschem/brownout_clockgen.sch
	grep -q '^.subckt brownout_clockgen ' $@

$(FLAG_NETLIST): xschem/brownout_flag.sch xschem/brownout_flag.sym
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout_flag.spice xschem/brownout_flag.sch
	grep -q '^.subckt brownout_flag ' $@

$(TOP_NETLIST): $(wildcard xschem/brownout*.sch xschem/brownout*.sym)
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N brownout.spice xschem/brownout.sch
	grep -q '^.subckt brownout ' $@
	! grep -q 'IS MISSING' $@

# Monitor and clock benches, judged like the offset bench
MONITOR_BENCHES := build/netlist/bench_drop.spice build/netlist/bench_ramp.spice build/netlist/bench_lowrail.spice

$(MONITOR_BENCHES): build/netlist/bench_%.spice: xschem/bench_%.sch $(wildcard xschem/brownout*.sym)
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	-$(XSCHEM_BENCH) -o build/netlist -N bench_$*.spice xschem/bench_$*.sch
	grep -q '^Xdut .* brownout$$' $@
	grep -q '^\.control' $@
	grep -q '^\.endc' $@
	! grep -q 'IS MISSING' $@

build/netlist/bench_clock.spice: xschem/bench_clock.sch xschem/brownout_clockgen.sym
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	-$(XSCHEM_BENCH) -o build/netlist -N bench_clock.spice xschem/bench_clock.sch
	grep -q '^Xdut .* brownout_clockgen$$' $@
	grep -q '^\.control' $@
	grep -q '^\.endc' $@
	! grep -q 'IS MISSING' $@

netlist: $(NETLIST) $(PREAMP_NETLIST) $(COMPARATOR_NETLIST) $(BENCH_NETLIST) $(CLOCKGEN_NETLIST) $(FLAG_NETLIST) \
		$(TOP_NETLIST) $(MONITOR_BENCHES) build/netlist/bench_clock.spice

# Layout, rhigh layers and LEF
LAYOUT_SHARED := tool/layout/common.tcl tool/layout/rhigh_layers.py
CELL_LAYOUT := tool/layout/cell.tcl $(LAYOUT_SHARED)
COMPARATOR_GDS := build/gds/brownout_comparator.gds
CLOCKGEN_GDS := build/gds/brownout_clockgen.gds
FLAG_GDS := build/gds/brownout_flag.gds

$(GDS): $(SIZES) tool/layout/brownout_divider.tcl $(LAYOUT_SHARED)
	mkdir -p build/gds build/mag build/lef
	$(MAGIC) tool/layout/brownout_divider.tcl
	$(PYTHON_EXE) tool/layout/rhigh_layers.py $(GDS)

# Magic exits with status 0 when a generator stops on an error, so the rules of the cells
# drawn by tool/layout/cell.tcl remove the old GDS first and then fail on a missing one.
$(COMPARATOR_GDS): $(SIZES) tool/layout/brownout_comparator.tcl tool/preamp.tcl tool/comparator.tcl $(CELL_LAYOUT)
	mkdir -p build/gds build/mag build/lef
	rm -f $(COMPARATOR_GDS)
	$(MAGIC) tool/layout/brownout_comparator.tcl
	$(PYTHON_EXE) tool/layout/rhigh_layers.py $(COMPARATOR_GDS)

# Logic cells, which hold no rhigh
$(CLOCKGEN_GDS): $(SIZES) tool/layout/brownout_clockgen.tcl tool/logic.tcl tool/clockgen.tcl $(CELL_LAYOUT)
	mkdir -p build/gds build/mag build/lef
	rm -f $(CLOCKGEN_GDS)
	$(MAGIC) tool/layout/brownout_clockgen.tcl
	test -s $(CLOCKGEN_GDS)

$(FLAG_GDS): $(SIZES) tool/layout/brownout_flag.tcl tool/logic.tcl tool/flag.tcl $(CELL_LAYOUT)
	mkdir -p build/gds build/mag build/lef
	rm -f $(FLAG_GDS)
	$(MAGIC) tool/layout/brownout_flag.tcl
	test -s $(FLAG_GDS)

# Top cell from the four sub-cells
# The divider's and the comparator's rhigh layers are added over the whole hierarchy.
TOP_GDS := build/gds/brownout.gds

$(TOP_GDS): $(GDS) $(COMPARATOR_GDS) $(CLOCKGEN_GDS) $(FLAG_GDS) tool/brownout.tcl tool/layout/brownout.tcl \
		tool/views/xschem.tcl $(LAYOUT_SHARED)
	mkdir -p build/gds build/mag build/lef
	rm -f $(TOP_GDS)
	$(MAGIC) tool/layout/brownout.tcl
	test -s $(TOP_GDS)
	$(PYTHON_EXE) tool/layout/rhigh_layers.py $(TOP_GDS)

layout: $(GDS) $(COMPARATOR_GDS) $(CLOCKGEN_GDS) $(FLAG_GDS) $(TOP_GDS)

# Guard-ring rule on the comparator's GDS
check-guard-ring: $(COMPARATOR_GDS)
	$(PYTHON_EXE) rules/guard_ring.py $(COMPARATOR_GDS)

# Copy the LEF abstracts over the committed ones
abstract: $(GDS) $(COMPARATOR_GDS) $(CLOCKGEN_GDS) $(FLAG_GDS) $(TOP_GDS)
	mkdir -p lef
	cp build/lef/brownout_divider.lef build/lef/brownout_comparator.lef build/lef/brownout_clockgen.lef \
		build/lef/brownout_flag.lef build/lef/brownout.lef lef/

# Extracted netlists and the agreement check
COMPARATOR_EXTRACTED := build/extracted/brownout_comparator.spice

$(EXTRACTED): $(GDS) $(NETLIST)
	signoff extract signoff/brownout.toml brownout_divider

$(COMPARATOR_EXTRACTED): $(COMPARATOR_GDS) $(COMPARATOR_NETLIST)
	signoff extract signoff/brownout.toml brownout_comparator

extract: $(EXTRACTED) $(COMPARATOR_EXTRACTED)

check: $(EXTRACTED) $(SIZES)
	$(TCLSH) tool/sizer.tcl check $(TARGET)

# gm agreement of the comparator and the divider switches. It reads the sizes and tables
# that were built and never remakes them, so that a patched engine is judged on the same sizes.
check-gm: $(COMPARATOR_NETLIST) $(NETLIST)
	$(TCLSH) tool/sizer.tcl check-gm $(TARGET)

test:
	bash tests/run.sh

clean:
	rm -rf build
