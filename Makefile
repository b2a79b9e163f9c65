# Nitcur
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit rules signoff response packages layout layout-picture crossings datasheet sweeps

# run the unit tests, measure the drawn core, then sign-off on every configuration
test: unit rules signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff: layout
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# print the filter's response at tt on the extracted core and plot it into build/response.png
response: layout
	signoff sim signoff/nitcur.toml ac --corner tt
	$(PYTHON) -m nitcur.plot response build/signoff/nitcur.sim.ac/spec/ac/tt/ac.txt build/response.png \
	  --label "extracted core, tt"

# install the packages of requirements.txt that are missing
# A line with a version bound fails the check and goes to pip, which then installs
# only what its bound needs.
packages:
	@if ! $(PYTHON) -c 'import importlib.metadata as metadata; \
	  [metadata.version(line.strip()) for line in open("requirements.txt") if line.strip()]' \
	  2>/dev/null; then \
	  echo "== installing the Python packages of requirements.txt"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt; \
	fi

# write the datasheet's table, the README's results and the plots from the folders of make signoff
datasheet:
	$(PYTHON) -m nitcur.datasheet

# draw the core into build/layout/nitcur_core.gds
layout: packages
	$(PYTHON) layout/core.py build/layout/nitcur_core.gds

# measure the substrate-tie distance and the wide-line spaces of the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/nitcur_core.gds

# picture the drawn core into doc/layout.png
layout-picture: layout
	klayout -zz -rd source=build/layout/nitcur_core.gds -rd picture=doc/layout.png -r layout/picture.py

# run the shortest benches once at every crossing, outside CI, and write their table
crossings:
	$(PYTHON) -m nitcur.crossings -j 4 --report doc/crossings.rst

# run the amplitude model and the hd3 bench at each corner, outside CI, and write their table
sweeps: layout
	$(PYTHON) -m nitcur.amplitude -j 2 --report doc/amplitude.rst --image doc/hd3_amplitude.png
