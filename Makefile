# Nitcur
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff response crossings

# run the unit tests, then sign-off on every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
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

# run the shortest benches once at every crossing, outside CI, and write their table
crossings:
	$(PYTHON) -m nitcur.crossings -j 4 --report doc/crossings.rst
