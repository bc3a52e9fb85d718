# LAURA: netlists, benches and layouts of gm_cell from designs/gm_cell.sizes, then sign-off
SIZES := designs/gm_cell.sizes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := gm_core gm_cell
JOBS ?= $(shell nproc)

.PHONY: all netlist benches layout build signoff test lock clean

all: signoff

netlist: $(SIZES) laura/*.tcl bin/laura
	bin/laura netlist $(SIZES)

benches: $(SIZES) laura/*.tcl bin/laura
	bin/laura benches $(SIZES)

layout: $(SIZES) laura/*.tcl bin/laura
	bin/laura layout $(SIZES)

build: netlist benches layout
	mkdir -p build/gds build/magic
	for cell in $(CELLS); do \
	    magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/$$cell.tcl > build/magic/$$cell.txt 2>&1 || exit 1; \
	    test -s build/gds/$$cell.gds || { echo "magic wrote no GDS for $$cell"; tail -20 build/magic/$$cell.txt; exit 1; }; \
	done

signoff: build
	signoff run signoff/gm_cell.toml -j $(JOBS)

test:
	tclsh tests/all.tcl

# Copies the locked limits next to the configuration; run by hand when the lock moves
lock:
	cp ../shared/lock/signoff/gm_cell.limits.toml signoff/gm_cell.limits.toml

clean:
	rm -rf build
