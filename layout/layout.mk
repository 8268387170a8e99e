# The drawn RF core; included by the top Makefile, run at the project root.
PYTHON ?= python3

.PHONY: layout layout-png
layout: build/layout/balun_core.gds

# the script prints the wiring resistance of R1's leg and R2's common path (build/layout/wiring.txt)
build/layout/balun_core.gds: layout/draw_core.py cells/balun_core.spice cells/balun_trim.spice
	@mkdir -p build/layout
	$(PYTHON) layout/draw_core.py --out $@.tmp > build/layout/wiring.txt
	@cat build/layout/wiring.txt
	mv $@.tmp $@

# doc/layout.png, the committed picture of the layout; not part of the build
layout-png: build/layout/balun_core.gds
	$(PYTHON) layout/draw_core.py --out build/layout/balun_core.gds --png doc/layout.png
