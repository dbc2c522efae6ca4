SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := clamp mirror refstring comparator wdrv
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BLOCKS := $(filter-out procedures,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OSDI := build/cells/rapwin_cell.osdi
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layouts pictures datasheet cell read seq check test signoff clean

all: build read

build: netlists cell layouts

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and one --tcl option carries both settings
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# each drawn block is one Magic script run in batch, writing build/layout/NAME.gds
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/procedures.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# layout pictures for the README, committed with their generator
pictures: layouts
	$${PYTHON_EXE:-python3} doc/layout_pictures.py $(BLOCKS)

# datasheet tables and curves from the reports of the last make check, and one typical read; RUN names that run
RUN ?= the last make check
datasheet: build
	signoff sim signoff/rapwin.toml bound_a --corner tt --samples 0 --out build/signoff/read_plot
	python3 doc/read_plot.py build/signoff/read_plot/spec/bound_a/tt "$(RUN)"
	python3 doc/figures.py "$(RUN)"

cell: $(OSDI)

$(OSDI): cells/rapwin_cell.va
	@mkdir -p build/cells
	openvaf $< -o $@

# typical column read in both ranges, row by row
read: build
	signoff sim signoff/rapwin.toml read_a --corner tt
	@grep '^\* row' build/signoff/rapwin.sim.read_a/spec/read_a/tt/post.log
	signoff sim signoff/rapwin.toml read_b --corner tt
	@grep '^\* row' build/signoff/rapwin.sim.read_b/spec/read_b/tt/post.log

# sequencer testbench, reset test and OpenROAD flow, each run once through signoff
seq: build
	signoff sim signoff/rapwin.toml seq_bench --corner tt
	signoff sim signoff/rapwin.toml seq_reset --corner tt
	signoff sim signoff/rapwin.toml seq_flow --corner tt

test: build
	python3 -m pytest -q -n 8 tests

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# crossings beyond the locked corners, run by hand and recorded in crossings/results.md
.PHONY: crossings
crossings: build
	signoff run -j 3 crossings/rapwin_crossings.toml

# bridges and shorts on bl and sl swept on the model at -40, 25 and 100 C, with a few points on the transistors,
# outside CI; recorded in defects/results.md
.PHONY: defects
defects: build
	for corner in cold typical hot; do \
		signoff sim defects/rapwin_defects.toml sweep --corner $$corner --out build/signoff/defects_$$corner || exit 1; done
	python3 defects/results.py "$(RUN)"

clean:
	rm -rf build
