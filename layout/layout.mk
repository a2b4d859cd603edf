# ==========================================================================
# layout.mk   Varactor cell layouts drawn by Magic
# ==========================================================================

MAGIC_RC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VARACTOR_CELLS := rtps_var_imos rtps_var_dsb
VARACTOR_GDS   := $(VARACTOR_CELLS:%=build/gds/%.gds)

layout: $(VARACTOR_GDS)

# Magic exits 0 after a script error and waits on its console, so stdin
# is closed and the rule checks that a fresh GDS was written.
$(VARACTOR_GDS): build/gds/%.gds: layout/%.tcl layout/varactor_array.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { cat build/gds/$*.log; echo "layout: $@ was not written" >&2; exit 1; }
