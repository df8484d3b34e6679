# Drawn tank cell from the kit's KLayout PCells; the GDS and netlists stay under build/
.PHONY: layout layout-gds layout-png
layout: layout-gds
	signoff extract layout/magic.toml tank
	python3 layout/merge_fingers.py build/extracted/tank.spice build/layout/tank_extracted.spice

layout-gds:
	mkdir -p build/layout
	klayout -b -r layout/tank.py -rd out=build/layout/tank.gds

layout-png:
	mkdir -p build/layout
	klayout -b -r layout/tank.py -rd out=build/layout/tank.gds -rd png=doc/plots/tank_layout.png
