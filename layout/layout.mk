# The drawn RF core; included by the top Makefile, run at the project root.
PYTHON ?= python3

.PHONY: layout gds layout-png
# the drawn core and the netlist that signoff/balun.toml simulates; `gds` draws alone
layout: build/layout/balun_core.gds build/extracted/balun_core.merged.spice
gds: build/layout/balun_core.gds

# the script prints the wiring resistance of R1's leg and R2's common path (build/layout/wiring.txt)
build/layout/balun_core.gds: layout/draw_core.py cells/balun_core.spice cells/balun_trim.spice
	@mkdir -p build/layout
	$(PYTHON) layout/draw_core.py --out $@.tmp > build/layout/wiring.txt
	@cat build/layout/wiring.txt
	mv $@.tmp $@

# Magic's extraction (signoff extract), each device's fingers then merged into one instance with
# m = n: the netlist that signoff/balun.toml simulates, 2.8 times faster in cal
build/extracted/balun_core.merged.spice: build/layout/balun_core.gds scripts/merge_fingers.py
	signoff extract signoff/balun_core.toml balun_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/balun_core.spice $@

# doc/layout.png, the committed picture of the layout; not part of the build
layout-png: build/layout/balun_core.gds
	$(PYTHON) layout/draw_core.py --out build/layout/balun_core.gds --png doc/layout.png
