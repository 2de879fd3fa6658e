PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = TCLLIBPATH=$(CURDIR)/fietile magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG = signoff/sar_front.toml
PACKAGE = fietile/pkgIndex.tcl $(wildcard fietile/*.tcl)

SIZES = sizing/sar_front.sizes
TEMPLATED = bootsw comparator
GENERATED = $(SIZES) $(TEMPLATED:%=netlist/%.spice) netlist/cdac.spice netlist/sar_front.spice
BUILT = $(GENERATED:%=build/views/%)

.PHONY: sar_front.gds views update models test layout drc lvs pex ci clean

# Layouts

sar_front.gds: build/leaf/done build/gds/bootsw.gds build/gds/comparator.gds build/gds/cdac_array.gds build/gds/cdac.gds

build/leaf/done: leaf/draw.tcl $(SIZES) sizing/table.tcl $(PACKAGE)
	rm -rf build/leaf build/gds
	mkdir -p build
	$(MAGIC) leaf/draw.tcl build/leaf build/gds </dev/null >build/leaf.log 2>&1 \
		|| { grep -a 'draw.tcl:' build/leaf.log; exit 1; }
	touch $@

build/gds/bootsw.gds: blocks/bootsw.tcl blocks/route.tcl build/leaf/done $(SIZES) sizing/table.tcl $(PACKAGE)
	mkdir -p build/blocks
	$(MAGIC) blocks/bootsw.tcl build/blocks $@ </dev/null >build/blocks/bootsw.log 2>&1 \
		|| { grep -a 'bootsw.tcl:' build/blocks/bootsw.log; exit 1; }

build/gds/comparator.gds: blocks/comparator.tcl blocks/route.tcl build/leaf/done $(SIZES) sizing/table.tcl $(PACKAGE)
	mkdir -p build/blocks
	$(MAGIC) blocks/comparator.tcl build/blocks $@ </dev/null >build/blocks/comparator.log 2>&1 \
		|| { grep -a 'comparator.tcl:' build/blocks/comparator.log; exit 1; }

# One run draws the array, the switch bank and the DAC that holds both.
build/gds/cdac_array.gds build/gds/cdac.gds &: blocks/cdac.tcl blocks/cdac_switches.tcl build/leaf/done $(SIZES) sizing/table.tcl $(PACKAGE)
	mkdir -p build/blocks
	$(MAGIC) blocks/cdac.tcl build/blocks build/gds/cdac_array.gds </dev/null >build/blocks/cdac.log 2>&1 \
		|| { grep -a 'cdac.tcl:' build/blocks/cdac.log; exit 1; }

# Sizes and schematics

# The committed views are built again into build/views, and signoff's
# rebuilt check holds the two equal. Schematics are rendered from the
# committed sizes table, so that a fault patch to it reaches them.
views: $(BUILT)

build/views/$(SIZES): sizing/*.tcl signoff/sar_front.limits.toml
	mkdir -p $(@D)
	tclsh sizing/sar_front.tcl -out $@

build/views/netlist/%.spice: netlist/%.spice.in $(SIZES) netlist/render.tcl sizing/table.tcl
	mkdir -p $(@D)
	tclsh netlist/render.tcl $(SIZES) $< $@

build/views/netlist/cdac.spice: netlist/cdac.tcl $(SIZES) sizing/table.tcl sizing/cdac.tcl
	mkdir -p $(@D)
	tclsh netlist/cdac.tcl $(SIZES) $@

build/views/netlist/sar_front.spice: netlist/sar_front.tcl $(SIZES) sizing/table.tcl
	mkdir -p $(@D)
	tclsh netlist/sar_front.tcl $(SIZES) $@

# Rewrite the committed views after a change to their sources. The sizes
# table goes first, since the schematics are rendered from it.
update: build/leaf/done build/views/$(SIZES)
	cp build/leaf/*.mag leaf/
	cp build/views/$(SIZES) $(SIZES)
	$(MAKE) views
	for view in $(GENERATED); do cp build/views/$$view $$view; done

# Models

models: build/benches/sar_logic.vvp

build/benches/sar_logic.vvp: benches/sar_logic.v
	mkdir -p $(@D)
	iverilog -o $@ $<

# Tests

test: build/leaf/done views models
	bash tests/run

# Sign-off

# Own layout check

layout: build/gds/bootsw.gds build/gds/comparator.gds build/gds/cdac_array.gds
	@[ -n "$(PYTHON_EXE)" ] || { echo "make layout: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) checks/layout build/gds/bootsw.gds blocks/bootsw.tags
	$(PYTHON_EXE) checks/layout build/gds/comparator.gds blocks/comparator.tags
	$(PYTHON_EXE) checks/layout build/gds/cdac_array.gds blocks/cdac.tags

drc lvs pex: sar_front.gds
	signoff run $(CONFIG) --only $@

ci:
	$(MAKE) sar_front.gds views models
	$(MAKE) test
	$(MAKE) layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
