# ============================================================================
# layout.mk  drawn layout of the DAC array
# ============================================================================

.PHONY: layout layout-png

layout: build/layout/cdac_array.gds

build/layout/cdac_array.gds: layout/cdac_array.py
	$(PYTHON) layout/cdac_array.py $@

# committed picture of the array, remade by hand after a layout change
layout-png: build/layout/cdac_array.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/cdac_array.png
