# bulk-jitter-trng

PYTHON ?= python3
CONFIG := signoff/trng.toml

.PHONY: all setup test run signoff plots clean
all: rtl

include rtl/rtl.mk

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the unit tests
test: setup rtl
	$(PYTHON) -m pytest -q tests

# Run the whole circuit at typical with the default settings
run: setup rtl
	signoff sim $(CONFIG) system_d10 --corner tt
	cat build/signoff/trng.sim.system_d10/spec/system_d10/tt/post.log

# Sign off every configuration
signoff: setup rtl
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

clean:
	rm -rf build

# Redraw the plot in the README from the thresh bench at typical
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) thresh --corner tt
	$(PYTHON) doc/plot_core.py
