# The calibration logic as a library for ngspice's d_cosim; included by the top Makefile.
# vlnggen writes into its current folder (<base>_obj_dir/, <base>.so, <base> the first *.v):
# it runs in a work folder and only the library is copied out. The port order it writes
# (inputs.h, outputs.h; grouped by width) is compared with the one cells/balun_logic.spice
# expects, and a difference fails the build.

RTL_SRC  := rtl/balun_cal.sv rtl/balun_cal_cosim.v
RTL_WORK := build/rtl/balun_cal_work
RTL_OBJ  := $(RTL_WORK)/balun_cal_cosim_obj_dir

build/rtl/balun_cal.so: $(RTL_SRC) rtl/rtl.mk
	rm -rf $(RTL_WORK)
	mkdir -p $(RTL_WORK)
	cd $(RTL_WORK) && ngspice vlnggen -- --top-module balun_cal_cosim -Wall \
	    $(abspath $(RTL_SRC)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; echo "rtl.mk: vlnggen failed"; exit 1; }
	@test -f $(RTL_WORK)/balun_cal_cosim.so \
	    || { cat $(RTL_WORK)/vlnggen.log; echo "rtl.mk: vlnggen wrote no library"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,din,2,0)' \
	    | diff - $(RTL_OBJ)/inputs.h \
	    || { echo "rtl.mk: d_cosim input order differs from cells/balun_logic.spice"; exit 1; }
	@printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,dctl,4,0)' 'VL_DATA(,dtrm,30,0)' \
	    | diff - $(RTL_OBJ)/outputs.h \
	    || { echo "rtl.mk: d_cosim output order differs from cells/balun_logic.spice"; exit 1; }
	cp $(RTL_WORK)/balun_cal_cosim.so $@

.PHONY: rtl
rtl: build/rtl/balun_cal.so
