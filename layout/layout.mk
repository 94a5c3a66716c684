MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,caps1 switches cmfb ota integrator1)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# magic exits 0 even when the script stops on an error, so check that every GDS was written
$(LAYOUT_GDS) &: layout/integrator1.tcl layout/amplifier.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl </dev/null > build/layout/integrator1.log 2>&1
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "$$gds not written, see build/layout/integrator1.log"; exit 1; }; done

doc/integrator1_layout.png: build/layout/integrator1.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@
