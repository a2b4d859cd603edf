# ==========================================================================
# layout.mk   Varactor and spiral cell layouts drawn by Magic
# ==========================================================================

MAGIC_RC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VARACTOR_CELLS := rtps_c1 rtps_c2
VARACTOR_GDS   := $(VARACTOR_CELLS:%=build/gds/%.gds)

layout: $(VARACTOR_GDS)

# Each array takes its size from build/sizes.tcl. Magic exits 0 after a
# script error and waits on its console, so stdin is closed and the rule
# checks that a fresh GDS was written.
$(VARACTOR_GDS): build/gds/%.gds: layout/%.tcl layout/varactor_array.tcl build/sizes.tcl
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

layout: $(SPIRAL_GDS) $(SPIRAL_SCHEMATICS) $(SPIRAL_NETLISTS)

$(SPIRAL_GDS): build/gds/%.gds: layout/%.tcl layout/spiral.tcl $(SPIRAL_SIZES)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }

$(SPIRAL_SCHEMATICS): build/cells/%.spice: layout/%.tcl layout/spiral.tcl extract/spiral_schematic.tcl $(SPIRAL_SIZES)
	tclsh extract/spiral_schematic.tcl $< $@

$(SPIRAL_NETLISTS): build/spiral/%.spice: build/gds/%.gds extract/spiral_rule.py
	@rm -f $@
	$(PYTHON_EXE) extract/spiral_rule.py $< --cell $* --out $@
