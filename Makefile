# ==========================================================================
# Makefile   incphase main job and tests
# ==========================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
JOBS    ?= $(shell nproc)
export PDK_ROOT

.PHONY: all characterise table size prelayout layout test unit signoff benchmark clean

all: characterise layout size prelayout

# --------------------------------------------------------------------------
# Varactor table
# --------------------------------------------------------------------------

characterise: build/characterise/varactor_table.csv

build/characterise/varactor_table.csv: bin/incphase lib/incphase/*.tcl characterise/*.sp characterise/grid.tcl
	tclsh bin/incphase characterise -jobs $(JOBS) -out $@

# Commits the table just built as the small view that signoff compares
table: build/characterise/varactor_table.csv
	cp $< characterise/varactor_table.csv

# --------------------------------------------------------------------------
# Sizer
# --------------------------------------------------------------------------

size: build/sizes.tcl

build/sizes.tcl: bin/incphase lib/incphase/*.tcl spec/rtps60.tcl characterise/varactor_table.csv signoff/rtps.limits.toml
	tclsh bin/incphase size spec/rtps60.tcl -jobs $(JOBS)

prelayout: build/report/prelayout.txt

build/report/prelayout.txt: build/sizes.tcl benches/prelayout/*.sp
	tclsh bin/incphase prelayout -jobs 3

# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

include layout/layout.mk

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: unit signoff

unit: characterise
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/rtps.toml

benchmark:
	tclsh tests/benchmark.tcl

clean:
	rm -rf build
