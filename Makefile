# ==========================================================================
# Makefile   incphase main job and tests
# ==========================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
JOBS    ?= $(shell nproc)
export PDK_ROOT

.PHONY: all characterise spirals table size prelayout drawing layout drawn drawn-table drawn-check coupling-table em em-fit test unit signoff benchmark benchmark-spirals clean

all: characterise spirals size layout drawn prelayout

# --------------------------------------------------------------------------
# Varactor table
# --------------------------------------------------------------------------

characterise: build/characterise/varactor_table.csv

build/characterise/varactor_table.csv: bin/incphase lib/incphase/*.tcl characterise/*.sp characterise/grid.tcl
	tclsh bin/incphase characterise -jobs $(JOBS) -out $@

# --------------------------------------------------------------------------
# Spiral table and model
# --------------------------------------------------------------------------

spirals: build/characterise/spiral_table.csv

build/characterise/spiral_table.csv: bin/incphase lib/incphase/*.tcl layout/spiral.tcl layout/sizes.tcl characterise/spiral_peec.py extract/spiral_rule.py spec/rtps60.tcl signoff/rtps.limits.toml
	tclsh bin/incphase spirals -jobs $(JOBS) -out $@ -model build/models/spiral.lib

# Commits the tables and model just built as the small views that signoff
# compares
table: build/characterise/varactor_table.csv build/characterise/spiral_table.csv
	cp build/characterise/varactor_table.csv characterise/varactor_table.csv
	cp build/characterise/spiral_table.csv characterise/spiral_table.csv
	cp build/models/spiral.lib models/spiral.lib

# --------------------------------------------------------------------------
# Sizer
# --------------------------------------------------------------------------

size: build/sizes.tcl

build/sizes.tcl: bin/incphase lib/incphase/*.tcl layout/hub.tcl layout/spiral.tcl spec/rtps60.tcl characterise/varactor_table.csv characterise/drawn_arrays.csv characterise/spiral_table.csv characterise/hybrid_mutuals.csv signoff/rtps.limits.toml
	tclsh bin/incphase size spec/rtps60.tcl -jobs $(JOBS)

prelayout: build/report/prelayout.txt

build/report/prelayout.txt: build/sizes.tcl benches/prelayout/*.sp
	tclsh bin/incphase prelayout -jobs 3

# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

include layout/layout.mk

# --------------------------------------------------------------------------
# Drawn arrays
# --------------------------------------------------------------------------
# The sizer reads the committed drawn table, and the arrays are drawn from
# its sizes, so the table built here is only compared: with the committed
# one by signoff, and with the sizer's look-up by drawn-check. After a
# change, make drawn-table commits it and make size draws again, until the
# sizes hold.

DRAWN_NETLISTS := $(VARACTOR_CELLS:%=build/extracted/%.spice)

drawn: build/characterise/drawn_arrays.csv

$(DRAWN_NETLISTS) &: $(VARACTOR_GDS) $(VARACTOR_CELLS:%=build/cells/%.spice) signoff/rtps.toml
	signoff extract signoff/rtps.toml $(VARACTOR_CELLS)

build/characterise/drawn_arrays.csv: $(DRAWN_NETLISTS) build/sizes.tcl bin/incphase lib/incphase/*.tcl characterise/varactor_table.csv characterise/varactor_*.sp characterise/grid.tcl
	tclsh bin/incphase drawn -jobs $(JOBS) -keep characterise/drawn_arrays.csv -out $@

drawn-table: build/characterise/drawn_arrays.csv
	cp build/characterise/drawn_arrays.csv characterise/drawn_arrays.csv

# The sizer reads the committed mutuals of the drawn hub; make
# coupling-table commits the ones just computed
coupling-table: build/report/coupling_rtps_hybrid.txt
	cp build/report/coupling_rtps_hybrid.csv characterise/hybrid_mutuals.csv

drawn-check: build/characterise/drawn_arrays.csv
	tclsh bin/incphase check-drawn

# --------------------------------------------------------------------------
# Field solves, outside CI
# --------------------------------------------------------------------------
# Palace and gds2palace at pinned versions in a virtual environment under
# build/em. Every spiral of the reference set and every drawn spiral is
# solved as a two-port, EM_JOBS solves at once on EM_RANKS MPI ranks each,
# into its committed case under tests/cases; a case of the same geometry
# is kept.

EM_PYTHON   ?= python3
EM_RANKS    ?= 4
EM_JOBS     ?= 2
EM_CELLSIZE ?= 3
EM_VENV     := build/em/venv
EM_PACKAGES := palace-solver==0.18.1.post5 gds2palace==0.9.2

$(EM_VENV)/installed:
	rm -rf $(EM_VENV)
	$(EM_PYTHON) -m venv $(EM_VENV)
	$(EM_VENV)/bin/pip install -q $(EM_PACKAGES)
	echo "$(EM_PACKAGES)" > $@

em: $(EM_VENV)/installed $(SPIRAL_SIZES)
	@mkdir -p build/em
	tclsh characterise/em_cells.tcl > build/em/cells.txt
	EM_PYTHON=$(EM_VENV)/bin/python PYTHON_EXE=$(PYTHON_EXE) EM_RANKS=$(EM_RANKS) EM_CELLSIZE=$(EM_CELLSIZE) \
		EM_RUNS=build/em/runs xargs -P $(EM_JOBS) -L 1 characterise/em_solve.sh < build/em/cells.txt

# The fit of the spiral model to the reference set's committed cases,
# outside CI: every cell drawn by the generator and measured by the device
# rule (--features), then characterise/em_fit.py fits the coefficients and
# writes characterise/spiral_fit.txt, frozen with the set's version, and
# checks every cell on it. The fit is not yet taken into the design
# (doc/models.rst, section 10).
em-fit: $(SPIRAL_SIZES)
	@mkdir -p build/em
	tclsh characterise/em_cells.tcl > build/em/cells.txt
	EM_FEATURES=build/em/features PYTHON_EXE=$(PYTHON_EXE) xargs -P $(JOBS) -L 1 characterise/em_features.sh \
		< build/em/cells.txt > build/em/features.txt
	python3 characterise/em_fit.py fit --cells build/em/cells.txt --features build/em/features.txt \
		--table characterise/spiral_table.csv --out characterise/spiral_fit.txt

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: unit drawn-check signoff

unit: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/rtps.toml

benchmark:
	tclsh tests/benchmark.tcl

# Build time of the spiral table with 8 and with 2 jobs
benchmark-spirals:
	for jobs in 8 2; do \
		tclsh bin/incphase spirals -jobs $$jobs -out build/benchmark/spirals_$$jobs/spiral_table.csv \
			-model build/benchmark/spirals_$$jobs/spiral.lib || exit 1; \
	done

clean:
	rm -rf build
