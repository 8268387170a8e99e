# imago-split: self-calibrating 2.4 GHz active balun, SKY130.
# make setup     Python packages the project imports (gdstk, matplotlib, pytest)
# make cal       the main job: build, then the calibrated balun at the typical corner
# make test      the measurement tests
# make tables    gm/ID and delay tables (build/tables) and doc/gmid.png
# make signoff   the whole sign-off, every configuration in signoff/
# make plots     the datasheet curves (doc/trim.png, doc/cal.png) from the last sign-off run
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup build tables test cal signoff plots clean
all: build

include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet gdstk matplotlib pytest

build: setup rtl

tables: setup
	$(PYTHON) scripts/gmid.py --plot
	$(PYTHON) scripts/delay.py

test: setup
	$(PYTHON) -m pytest -q tests

cal: build
	signoff sim signoff/balun.toml cal --corner tt --samples 0

signoff: build
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

plots: setup
	$(PYTHON) scripts/plots.py --run balun

clean:
	rm -rf build
