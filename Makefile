PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := cascode_core cascode_core_1um
SOURCES := $(wildcard aitch_bias/*.py aitch_bias/compiler/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/cells/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all views test check check-guard study-transient clean

all: $(GDS) $(NETLISTS) $(LEFS)

build/gds/%.gds build/cells/%.spice build/lef/%.lef &: designs/%.toml $(SOURCES)
	$(PYTHON) -m aitch_bias.cli build $< --out build

# COMMITTED VIEWS
views: $(NETLISTS)
	cp $(NETLISTS) cells/

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: all test
	$(SIGNOFF) run signoff/driver.toml
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The layout is always drawn afresh, so that a changed compiler is what gets checked.
check-guard:
	@for cell in $(CELLS); do \
	  $(PYTHON) -m aitch_bias.cli build designs/$$cell.toml --out build || exit 1; \
	  $(PYTHON) -m aitch_bias.checks.guard_ring build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# STUDIES
study-transient: all
	$(SIGNOFF) extract signoff/driver.toml $(CELLS)
	$(PYTHON) benches/transient_cost.py

clean:
	rm -rf build
