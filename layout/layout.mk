MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/caps1.gds build/layout/integrator1.gds

# magic exits 0 even when the script stops on an error, so check that every GDS was written
$(LAYOUT_GDS) &: layout/integrator1.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl </dev/null > build/layout/integrator1.log 2>&1
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "$$gds not written, see build/layout/integrator1.log"; exit 1; }; done
