# bulk-jitter-trng

PYTHON ?= python3
# the Python that has KLayout's module
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/trng.toml

.PHONY: all setup test layout run signoff crossings plots clean
all: rtl

include rtl/rtl.mk

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the unit tests
test: setup rtl
	$(PYTHON) -m pytest -q tests

# Draw the three leaves of the oscillator core into build/gds
layout:
	$(PYTHON_EXE) layout/trng_josc.py build/gds

# Run the whole circuit at typical with the default settings
run: setup rtl layout
	signoff sim $(CONFIG) system_d10 --corner tt
	cat build/signoff/trng.sim.system_d10/spec/system_d10/tt/post.log

# Sign off every configuration
signoff: setup rtl layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

# Run each block's shortest bench at the crossings of the ranges (outside CI),
# and write the table that doc/crossings.rst includes
CROSSINGS := ss_0c_1v62_rc_low,ff_70c_1v62_rc_low,ff_70c_1v62_rc_high,ff_70c_1v98_rc_high,sf_0c_1v62,sf_70c_1v98,fs_0c_1v62,fs_70c_1v98,tt_0c,tt_70c
crossings: setup rtl layout
	-signoff sim benches/crossings.toml comp thresh duty jitter period --corner $(CROSSINGS) --samples 0 --out build/crossings
	$(PYTHON) -m trng.crossings build/crossings/spec/values.csv $(CROSSINGS) doc/crossings_table.rst

clean:
	rm -rf build

# Redraw the plots of the README and the datasheet: the thresh bench at
# typical, the drawn core, and the run folders of the last `make signoff`,
# and write the datasheet's table of figures from the same run
RUN ?= the last make signoff run
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) thresh --corner tt
	$(PYTHON) doc/plot_core.py
	$(PYTHON_EXE) doc/plot_layout.py build/gds doc/trng_josc_layout.png
	$(PYTHON) doc/plot_datasheet.py build/signoff/trng/spec
	$(PYTHON) doc/datasheet_table.py "$(RUN)"
