# Nitcur
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit rules signoff response layout layout-picture crossings datasheet sweeps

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

# print the filter's response at tt and plot it
response:
	signoff sim signoff/nitcur.toml ac --corner tt
	$(PYTHON) -m nitcur.plot response build/signoff/nitcur.sim.ac/spec/ac/tt/ac.txt doc/response.png

# write the datasheet's table, the README's results and the plots from the folders of make signoff
datasheet:
	$(PYTHON) -m nitcur.datasheet

# draw the core into build/layout/nitcur_core.gds
layout:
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
