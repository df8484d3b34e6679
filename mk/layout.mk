# Drawn tank cell from the kit's KLayout PCells; the GDS stays under build/
.PHONY: layout layout-png
layout:
	mkdir -p build/layout
	klayout -b -r layout/tank.py -rd out=build/layout/tank.gds

layout-png:
	mkdir -p build/layout
	klayout -b -r layout/tank.py -rd out=build/layout/tank.gds -rd png=doc/plots/tank_layout.png
