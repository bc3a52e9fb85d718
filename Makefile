# LAURA: netlists, benches and layouts of gm_cell from designs/gm_cell.sizes, then sign-off
SIZES := designs/gm_cell.sizes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)

.PHONY: all pdk netlist benches views layout build signoff characterise test lock clean

all: signoff

# The build writes its own netlists and benches. Sign-off reads the committed
# ones in cells/ and benches/, and its rebuilt check fails when they differ.
netlist: $(SIZES) laura/*.tcl bin/laura
	bin/laura netlist -o build/cells $(SIZES)

benches: $(SIZES) laura/*.tcl bin/laura
	bin/laura benches -o build/benches $(SIZES)

# Rewrites the committed netlists and benches after a change to the sizes or the generators
views: $(SIZES) laura/*.tcl bin/laura
	bin/laura netlist $(SIZES)
	bin/laura benches $(SIZES)

layout: $(SIZES) laura/*.tcl bin/laura
	bin/laura layout $(SIZES)

pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A"; exit 1; }
	@test -f $(MAGICRC) || { echo "no Magic setup at $(MAGICRC); check PDK_ROOT"; exit 1; }

# bin/laura gds deletes each GDS before Magic runs and fails on any error in the script
build: pdk netlist benches layout
	bin/laura gds

signoff: build
	signoff run signoff/gm_cell.toml -j $(JOBS)

# What CI leaves out: IM3, THD under mismatch and the linearity study.
# Every step runs, and the target fails at the end if any step failed or missed a row.
characterise: build
	status=0; \
	signoff sim signoff/gm_cell.toml im3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) \
		--out build/characterise/im3 || status=1; \
	signoff sim signoff/characterise.toml thd --corner tt --samples 40 -j $(JOBS) \
		--out build/characterise/thd_mismatch || status=1; \
	tclsh study/linearity.tcl -j $(JOBS) || status=1; \
	exit $$status

test: pdk
	tclsh tests/all.tcl -j $(JOBS)

# Copies the locked limits next to the configuration; run by hand when the lock moves
lock:
	cp ../shared/lock/signoff/gm_cell.limits.toml signoff/gm_cell.limits.toml

clean:
	rm -rf build
