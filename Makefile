# ----------------------------------------------------------------------------
# Makefile    netlists, testbenches and sign-off of oletagsupply
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/oletagsupply.toml
CORNER  ?= tt
DRAWN   := signoff/divider.toml signoff/error_amp.toml signoff/pass_device.toml \
           signoff/limiter.toml signoff/mim_200p.toml signoff/rectifier.toml

# The layout script needs the klayout module, which the EDA Python holds.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all netlists layout pictures chain test pytest signoff sweeps rect-power datasheet clean

all: netlists

# Generated netlists
netlists: cells/divider.spice

cells/divider.spice: tools/gen_divider.py oletagsupply/divider.py
	$(PYTHON) tools/gen_divider.py

# Layout of the regulator core and the rectifier, written to build/layout
layout: netlists
	$(LAYOUT_PYTHON) layout/core.py divider error_amp pass_device limiter mim_200p rectifier

# Cell pictures for doc/layout.md
pictures: layout
	$(LAYOUT_PYTHON) tools/draw_cells.py

# Main job
chain: netlists
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

# Tests and sign-off
test: pytest layout signoff

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	status=0; \
	for config in $(DRAWN) $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

# Longer sweeps at one corner, recorded in runs/
sweeps: netlists
	$(PYTHON) tools/sweeps.py --corner $(CORNER)

rect-power: netlists layout
	$(SIGNOFF) extract signoff/rectifier.toml rectifier
	$(PYTHON) tools/rect_power.py --corner $(CORNER)

# Datasheet plots from recorded runs, with a python3 that has matplotlib
SHEET_PYTHON ?= python3
CHAIN_RUN    ?= build/signoff/oletagsupply/spec/chain/tt/chain.txt
PSRR_RUN     ?= build/sheet_ac/spec/psrr
LOOP_RUN     ?= build/sheet_ac/spec/loop

datasheet:
	$(SHEET_PYTHON) tools/datasheet.py --chain $(CHAIN_RUN) --psrr $(PSRR_RUN) --loop $(LOOP_RUN)

clean:
	rm -rf build spec
