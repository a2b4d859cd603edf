# ==========================================================================
# layout.mk   Varactor and spiral cell layouts drawn by Magic
# ==========================================================================

MAGIC_RC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VARACTOR_CELLS := rtps_c1 rtps_c2
VARACTOR_GDS   := $(VARACTOR_CELLS:%=build/gds/%.gds)

# drawing builds every cell's GDS and schematic and the spirals' device
# netlists; layout adds the own extractions of the load and the hybrid,
# their wiring checks and the hybrid's coupling check.
layout: drawing

drawing: $(VARACTOR_GDS)

# Each array takes its size from build/sizes.tcl. Magic exits 0 after a
# script error and waits on its console, so stdin is closed and the rule
# checks that a fresh GDS was written.
$(VARACTOR_GDS): build/gds/%.gds: layout/%.tcl layout/varactor_array.tcl layout/sizes.tcl layout/load_plan.tcl layout/draw.tcl build/sizes.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

# --------------------------------------------------------------------------
# Spirals
# --------------------------------------------------------------------------
# Each spiral cell gets its GDS, its schematic from the same sizes and its
# netlist from the project's device rule, which signoff takes as extracted.

PYTHON_EXE        ?= python3
SPIRAL_CELLS      := rtps_spiral_l1 rtps_spiral_l2 rtps_spiral_hs rtps_spiral_hp
SPIRAL_GDS        := $(SPIRAL_CELLS:%=build/gds/%.gds)
SPIRAL_SCHEMATICS := $(SPIRAL_CELLS:%=build/cells/%.spice)
SPIRAL_NETLISTS   := $(SPIRAL_CELLS:%=build/spiral/%.spice)
SPIRAL_SIZES      := build/sizes.tcl

drawing: $(SPIRAL_GDS) $(SPIRAL_SCHEMATICS) $(SPIRAL_NETLISTS)

$(SPIRAL_GDS): build/gds/%.gds: layout/%.tcl layout/spiral.tcl layout/sizes.tcl $(SPIRAL_SIZES)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

$(SPIRAL_SCHEMATICS): build/cells/%.spice: layout/%.tcl layout/spiral.tcl layout/sizes.tcl extract/spiral_schematic.tcl $(SPIRAL_SIZES)
	tclsh extract/spiral_schematic.tcl $< $@

$(SPIRAL_NETLISTS): build/spiral/%.spice: build/gds/%.gds extract/spiral_rule.py
	@rm -f $@
	$(PYTHON_EXE) extract/spiral_rule.py $< --cell $* --out $@

# --------------------------------------------------------------------------
# Reflective load
# --------------------------------------------------------------------------
# The load reads its spirals and arrays as built, and its own netlist is
# Magic's extraction of the rest with each spiral from its device rule.

LOAD_CELLS := rtps_spiral_l1 rtps_spiral_l2 rtps_c1 rtps_c2

drawing: build/gds/rtps_load.gds

layout: build/load/rtps_load.spice

build/gds/rtps_load.gds: layout/rtps_load.tcl layout/load_plan.tcl layout/draw.tcl layout/spiral.tcl layout/sizes.tcl $(LOAD_CELLS:%=build/gds/%.gds) $(SPIRAL_SIZES)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/rtps_load.log 2>&1 \
		|| { cat build/gds/rtps_load.log; exit 1; }
	@test -s $@ || { cat build/gds/rtps_load.log; echo "layout: $@ was not written" >&2; exit 1; }

build/load/rtps_load.spice: build/gds/rtps_load.gds extract/load_extract.py $(SPIRAL_NETLISTS)
	@rm -f $@
	$(PYTHON_EXE) extract/load_extract.py $< --cell rtps_load --ports "P VT VSS" --spirals build/spiral --out $@

# Wiring inductance of the load against 0.5 % of each branch. A failed
# report is kept as .fail, so that make runs the check again.
layout: build/report/wiring_rtps_load.txt

build/report/wiring_rtps_load.txt: build/gds/rtps_load.gds build/sizes.tcl extract/wiring_check.py characterise/spiral_peec.py extract/spiral_rule.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) extract/wiring_check.py $< --cell rtps_load --sizes build/sizes.tcl \
		--branch L1 rtps_spiral_l1 A,B l1_h --branch L2 rtps_spiral_l2 A,T l2_h --report-net P --out $@ \
		|| { status=$$?; [ ! -f $@ ] || mv -f $@ $@.fail; exit $$status; }

# --------------------------------------------------------------------------
# Lumped hybrid
# --------------------------------------------------------------------------
# The four spirals meet in one hub. Its own netlist is made as the load's,
# and the coupling between its placed spirals is computed from the drawing.

HYBRID_CELLS := rtps_spiral_hs rtps_spiral_hp

drawing: build/gds/rtps_hybrid.gds

layout: build/hybrid/rtps_hybrid.spice

build/gds/rtps_hybrid.gds: layout/rtps_hybrid.tcl layout/spiral.tcl layout/sizes.tcl $(HYBRID_CELLS:%=build/gds/%.gds) $(SPIRAL_SIZES)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/rtps_hybrid.log 2>&1 \
		|| { cat build/gds/rtps_hybrid.log; exit 1; }
	@test -s $@ || { cat build/gds/rtps_hybrid.log; echo "layout: $@ was not written" >&2; exit 1; }

build/hybrid/rtps_hybrid.spice: build/gds/rtps_hybrid.gds extract/load_extract.py $(SPIRAL_NETLISTS)
	@rm -f $@
	$(PYTHON_EXE) extract/load_extract.py $< --cell rtps_hybrid --ports "IN THROUGH COUPLED OUT VSS" --spirals build/spiral --no-varactors --out $@

# Wiring of each arm of the hub against 0.5 % of its spiral. Each spiral
# cell is placed twice, so an arm is the placement on its two nets.
layout: build/report/wiring_rtps_hybrid.txt

build/report/wiring_rtps_hybrid.txt: build/gds/rtps_hybrid.gds build/sizes.tcl extract/wiring_check.py characterise/spiral_peec.py extract/spiral_rule.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) extract/wiring_check.py $< --cell rtps_hybrid --sizes build/sizes.tcl \
		--branch north rtps_spiral_hs IN,THROUGH spiral_hs_l_h --branch east rtps_spiral_hp THROUGH,COUPLED spiral_hp_l_h \
		--branch south rtps_spiral_hs COUPLED,OUT spiral_hs_l_h --branch west rtps_spiral_hp OUT,IN spiral_hp_l_h \
		--out $@ || { status=$$?; [ ! -f $@ ] || mv -f $@ $@.fail; exit $$status; }

# Coupling between the hybrid's placed spirals against 1 %, and their
# mutual inductances for the sizer. A failed report is kept as .fail.
layout: build/report/coupling_rtps_hybrid.txt

build/report/coupling_rtps_hybrid.txt: build/gds/rtps_hybrid.gds extract/coupling_check.py extract/wiring_check.py extract/spiral_rule.py characterise/spiral_peec.py layout/spiral.tcl lib/incphase/spiral.tcl
	@mkdir -p $(@D)
	$(PYTHON_EXE) extract/coupling_check.py $< --cell rtps_hybrid --out $@ --mutuals build/report/coupling_rtps_hybrid.csv \
		|| { status=$$?; [ ! -f $@ ] || mv -f $@ $@.fail; exit $$status; }
