# ============================================================================
# layout.mk  drawn layouts: DAC array, preamplifier, latch
# ============================================================================

.PHONY: layout layout-png preamp-png latch-png comparator-layout

MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac_array.gds comparator-layout

build/layout/cdac_array.gds: layout/cdac_array.py
	$(PYTHON) layout/cdac_array.py $@

# committed pictures, remade by hand after a layout change
layout-png: build/layout/cdac_array.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/cdac_array.png

preamp-png: build/layout/preamp.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/preamp.png \
	    -rd layers=devices -rd width=900 -rd height=1555

# comparator cells, drawn by Magic's own device generators in batch, one run a cell
comparator-layout: build/layout/preamp.gds build/layout/latch.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	test -s $@

latch-png: build/layout/latch.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/latch.png \
	    -rd layers=devices -rd width=1080 -rd height=1100
