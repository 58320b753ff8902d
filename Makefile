PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

LANE_RUN := build/signoff/abateslicer.sim.lane_long/spec/lane_long/tt

.PHONY: all test unit signoff lane lane-short blocks logic cases channels tables plots clean

all: test

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the test command of CI: unit tests, then every sign-off configuration, whole
test: unit signoff

unit: .venv/done
	$(PYTHON) -m pytest -q tests

signoff: .venv/done
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

# the long-channel lane at the typical corner, with every figure printed
lane: .venv/done
	signoff sim signoff/abateslicer.toml lane_long --corner tt

lane-short: .venv/done
	signoff sim signoff/abateslicer.toml lane_short --corner tt

blocks: .venv/done
	signoff sim signoff/abateslicer.toml blocks --corner tt

# the cocotb regression of rx_ctrl around the model, and the reset test
logic: .venv/done
	$(PYTHON) -m abateslicer.logic

# cursor tables of both channels at tt for the logic bench, from a blocks run outside signoff
cases: .venv/done
	$(PYTHON) -m abateslicer.lane blocks --corner tt --cases tests/cases

channels: .venv/done
	$(PYTHON) -m abateslicer.channel

tables: .venv/done
	$(PYTHON) tables/generate.py

# eye and margin plots of the last `make lane`
plots: .venv/done
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots eye $(LANE_RUN) doc/img/eye_long_tt.png
	MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots margin $(LANE_RUN) long doc/img/margin_long_tt.png

clean:
	rm -rf build
