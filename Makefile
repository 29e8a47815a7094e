# ----------------------------------------------------------------------------
# Makefile    netlists, testbenches and sign-off of oletagsupply
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/oletagsupply.toml
CORNER  ?= tt

.PHONY: all netlists chain test pytest signoff sweeps clean

all: netlists

# Generated netlists
netlists: cells/divider.spice

cells/divider.spice: tools/gen_divider.py oletagsupply/divider.py
	$(PYTHON) tools/gen_divider.py

# Main job
chain: netlists
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

# Tests and sign-off
test: pytest signoff

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

# Longer sweeps at one corner, recorded in runs/
sweeps: netlists
	$(PYTHON) tools/sweeps.py --corner $(CORNER)

clean:
	rm -rf build spec
