PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

LANE_RUN := build/signoff/abateslicer.sim.lane_long/spec/lane_long/tt
GDS := build/gds/dfe_half.gds
EXTRACTED := build/extracted/dfe_half_merged.spice
LEAVES := bias rx_term ctle summer slicer demux4 clkdiv dcc

.PHONY: all test unit gds extract layout signoff lane lane-short blocks tap1 layout-plot logic cases channels tables plots clean

all: test

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the test command of CI: unit tests, then every sign-off configuration, whole
test: unit signoff

unit: .venv/done
	$(PYTHON) -m pytest -q tests

# the drawn dfe_half, from its gdstk script, and its extraction with the fingers of each device joined
gds: $(GDS)

extract: $(EXTRACTED)

$(GDS): layout/dfe_half.py .venv/done
	$(PYTHON) layout/dfe_half.py

define extract-dfe-half
	signoff extract signoff/dfe_half.toml dfe_half -D extracted= --to build/extracted/magic
	$(PYTHON) -m abateslicer.extracted merge build/extracted/magic/dfe_half.spice $(EXTRACTED)
endef

$(EXTRACTED): $(GDS) abateslicer/extracted.py
	$(extract-dfe-half)

# the same, always, and with no check of the venv: the build of a planted fault in a copy of the project
layout:
	$(PYTHON) layout/dfe_half.py
	$(extract-dfe-half)

signoff: .venv/done $(EXTRACTED)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

# the long-channel lane at the typical corner, with every figure printed
lane: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml lane_long --corner tt

# the tap-1 loop on two extracted halves
tap1: .venv/done $(EXTRACTED)
	signoff sim signoff/dfe_half.toml tap1 --corner tt

lane-short: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml lane_short --corner tt

blocks: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml blocks --corner tt

# the cocotb regression of rx_ctrl around the model, and the reset test
logic: .venv/done
	$(PYTHON) -m abateslicer.logic

# cursor tables of both channels at tt for the logic bench, from a blocks run outside signoff
cases: .venv/done $(EXTRACTED)
	$(PYTHON) -m abateslicer.lane blocks --corner tt --cells $(LEAVES:%=circuits/%.spice) $(EXTRACTED) --cases tests/cases

channels: .venv/done
	$(PYTHON) -m abateslicer.channel

tables: .venv/done
	$(PYTHON) tables/generate.py

# eye and margin plots of the last `make lane`
plots: .venv/done
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots eye $(LANE_RUN) doc/img/eye_long_tt.png
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots margin $(LANE_RUN) long doc/img/margin_long_tt.png

# the drawn block
layout-plot: .venv/done $(GDS)
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots layout $(GDS) doc/img/dfe_half_layout.png

clean:
	rm -rf build
