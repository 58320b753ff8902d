PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

RUNS ?= build/signoff/abateslicer/spec
GDS := build/gds/dfe_half.gds
EXTRACTED := build/extracted/dfe_half_merged.spice
LEAVES := bias rx_term ctle summer slicer demux4 clkdiv dcc qgen pi

.PHONY: all test unit gds extract layout signoff lane lane-short blocks tap1 layout-plot logic flow range crossed drift timestep retime-mismatch pi-duty55 pi-carry lane-stepped cases channels tables plots power results clean

all: test

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the test command of CI: the unit tests and every sign-off configuration, whole, side by side
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: $(SIGNOFF_RUNS)
test: .venv/done $(EXTRACTED)
	@$(MAKE) --no-print-directory -j $(words unit $(SIGNOFF_RUNS)) unit $(SIGNOFF_RUNS)
	@echo "signoff/pending:"; cat signoff/pending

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

$(SIGNOFF_RUNS): signoff-%: .venv/done $(EXTRACTED)
	signoff run signoff/$*.toml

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

# block benches, the tap-1 loop and the long-channel lane at the crossings of signoff/crossed/corners.toml,
# nominal, outside CI; one target and one folder under build/crossed for each bench (make -k -j4 crossed)
CROSSED := ss_cold,ss_cold_1v26,ff_hot,ss_bcs,ff_wcs
CROSSED_BENCHES := ctle slicer dcc retime qgen pi taps blocks lane_long

.PHONY: $(CROSSED_BENCHES:%=crossed-%) crossed-tap1
crossed: $(CROSSED_BENCHES:%=crossed-%) crossed-tap1

$(CROSSED_BENCHES:%=crossed-%): crossed-%: .venv/done $(EXTRACTED)
	signoff sim signoff/crossed/abateslicer.toml $* --corner $(CROSSED) --samples 0 -j 1 --out build/crossed/$*

crossed-tap1: .venv/done $(EXTRACTED)
	signoff sim signoff/crossed/dfe_half.toml tap1 --corner $(CROSSED) -j 1 --out build/crossed/tap1

# lane_long with tt devices at the four crossings of supply and temperature and at both ends of the bench
# clock duty, outside CI; one target and one folder under build/signoff/range for each point (make -k -j3 range)
range_lv_cold := vdd=1.14 temp=-40
range_lv_hot := vdd=1.14 temp=125
range_hv_cold := vdd=1.26 temp=-40
range_hv_hot := vdd=1.26 temp=125
range_duty45 := duty=0.45
range_duty55 := duty=0.55
RANGE := lv_cold lv_hot hv_cold hv_hot duty45 duty55

.PHONY: $(RANGE:%=range-%)
range: $(RANGE:%=range-%)

$(RANGE:%=range-%): range-%: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml lane_long --corner tt $(addprefix --at ,$(range_$*)) --out build/signoff/range/$*

# the retime bench with 20 mismatch samples at ss and at ff, where CI runs it nominal, outside CI
retime-mismatch: .venv/done
	signoff sim signoff/abateslicer.toml retime --corner ss,ff --out build/signoff/retime_mismatch

# lane_long with tt devices trained at one end of the temperature range and run at the other, outside CI: the
# codes, sampling phase and clock placement come from the blocks and training at train_temp
drift_cold_to_hot := train_temp=-40 temp=125
drift_hot_to_cold := train_temp=125 temp=-40
DRIFT := cold_to_hot hot_to_cold

.PHONY: $(DRIFT:%=drift-%)
drift: $(DRIFT:%=drift-%)

$(DRIFT:%=drift-%): drift-%: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml lane_long --corner tt $(addprefix --at ,$(drift_$*)) --out build/signoff/drift/$*

# both lanes with tt devices at 1.14 V and 125 C, where an earlier revision stopped with "timestep too small",
# at five bench clock duties each, outside CI (make -k -j5 timestep)
TIMESTEP := $(foreach channel,long short,$(foreach duty,0.45 0.475 0.5 0.525 0.55,$(channel)_$(duty)))

.PHONY: $(TIMESTEP:%=timestep-%)
timestep: $(TIMESTEP:%=timestep-%)

$(TIMESTEP:%=timestep-%): timestep-%: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml lane_$(word 1,$(subst _, ,$*)) --corner tt --at vdd=1.14 --at temp=125 \
		--at duty=$(word 2,$(subst _, ,$*)) --out build/signoff/timestep/$*

# the interpolator sweep with the bench clock at 55% duty at every corner (CI runs it at 45%), outside CI
pi-duty55: .venv/done $(EXTRACTED)
	signoff sim signoff/abateslicer.toml pi --corner tt,ss,ff --at duty=0.55 --out build/signoff/pi_duty55

# both interpolators stepped across every carry of the code, with the pin change swept over one clk period, at
# tt, ss and ff, outside CI and outside signoff, in build/lane; one target a corner (make -j3 pi-carry)
PI_CARRY := tt ss ff

.PHONY: $(PI_CARRY:%=pi-carry-%)
pi-carry: $(PI_CARRY:%=pi-carry-%)

$(PI_CARRY:%=pi-carry-%): pi-carry-%: .venv/done
	$(PYTHON) -m abateslicer.lane pi_carry --corner $*

# lane_long at tt with the data interpolator code walked to the nearest carry and stepped across it every word
# while PRBS7 flows, each change STEP_DELAY_PS after a clk rise (the worst pin delay of make pi-carry at tt),
# outside CI and outside signoff, in build/lane; a .param in the models header left the lane without supply
# current at its operating point, so the stepping is an option of the script and not a signoff parameter
STEP_DELAY_PS ?= 0
lane-stepped: .venv/done $(EXTRACTED)
	$(PYTHON) -m abateslicer.lane lane_long --corner tt --step-delay-ps $(STEP_DELAY_PS) \
		--cells $(LEAVES:%=circuits/%.spice) $(EXTRACTED)

# the cocotb regression of rx_ctrl around the model, and the reset test
logic: .venv/done
	$(PYTHON) -m abateslicer.logic

# rx_ctrl routed by ORFS on ihp-sg13g2 and timed at the slow and fast corners, built anew in build/flow
flow:
	flow/run.sh build/flow

# cursor tables of both channels at tt for the logic bench, from a blocks run outside signoff
cases: .venv/done $(EXTRACTED)
	$(PYTHON) -m abateslicer.lane blocks --corner tt --cells $(LEAVES:%=circuits/%.spice) $(EXTRACTED) --cases tests/cases

channels: .venv/done
	$(PYTHON) -m abateslicer.channel

tables: .venv/done
	$(PYTHON) tables/generate.py

# eyes at the slicer input, margin scans and training traces of both channels at tt, from the lane runs of the
# last `make signoff` or of another run's spec folder (RUNS=...)
PLOT := MPLCONFIGDIR=build/matplotlib $(PYTHON) -m abateslicer.plots

plots: .venv/done
	for channel in long short; do \
	    $(PLOT) eye $(RUNS)/lane_$$channel/tt $$channel doc/img/eye_$${channel}_tt.png && \
	    $(PLOT) margin $(RUNS)/lane_$$channel/tt $$channel doc/img/margin_$${channel}_tt.png && \
	    $(PLOT) training $(RUNS)/lane_$$channel/tt $$channel doc/img/training_$${channel}_tt.png || exit 1; \
	done

# supply power of each block of rx_lane: the lane_long run at tt of RUNS again, an ammeter in each block's supply
power: .venv/done
	$(PYTHON) -m abateslicer.power $(RUNS)/lane_long/tt/lane_long build/power/lane_long_tt

# the README's results table from the last `make signoff` and the log of that run:
# make results LABEL="the CI run of <commit> on <date>" LOG=<its log>
results: .venv/done
	$(PYTHON) -m abateslicer.results "$(LABEL)" $(LOG)

# the drawn block
layout-plot: .venv/done $(GDS)
	$(PLOT) layout $(GDS) doc/img/dfe_half_layout.png

clean:
	rm -rf build
