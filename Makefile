CONFIG := signoff/leesquare.toml
MAIN_BENCHES := swing fs flat twotone envelope snr idd startup loop offset
RUNS := build/signoff
.DEFAULT_GOAL := all

.PHONY: all test tables sweeps crossings nqs contributors model-sweeps model-speed datasheet clean

# PYTHON PACKAGES
build/requirements.done: requirements.txt
	python3 -m pip install -q --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

# MAIN JOB
# Every main bench of the whole circuit at tt without mismatch samples, in one signoff sim on MAIN_JOBS
# cores, then its table; the samples run in `make test` and `make datasheet`. signoff sim runs every
# bench even after one fails and then exits 1, so exit 0 means that every figure was made and met.
MAIN_JOBS ?= $(shell nproc)
all: build/requirements.done layout
	@status=0; \
	signoff sim $(CONFIG) $(MAIN_BENCHES) --corner tt --samples 0 -j $(MAIN_JOBS) --out $(RUNS)/leesquare.main || status=1; \
	echo; \
	echo "leesquare at tt, lsq_core extracted, from signoff sim:"; \
	cat $(RUNS)/leesquare.main/spec/table.md || status=1; \
	if [ $$status -ne 0 ]; then echo "make: a bench failed or missed a row, see its lines above"; fi; \
	exit $$status

# SIZING TABLES
# gm/ID, current density and fT of the four device families at tt, 27 C, into build/sizing
tables: build/requirements.done
	python3 scripts/sizing_tables.py

# SWEEPS
# Outside CI: the bias op over temperature at ss and ff with res high and low, and full scale
# over temperature at tt, recorded in doc/sweeps.md.
TEMPERATURES := -40,-10,27,55,85
SWEEPS_JOBS ?= 2
sweeps: build/requirements.done
	signoff sim sweeps/sweeps.toml bias --at temp=$(TEMPERATURES) -j $(SWEEPS_JOBS) | tee build/sweeps_bias.txt
	signoff sim $(CONFIG) fs --corner tt --samples 0 --at temp=$(TEMPERATURES) -j $(SWEEPS_JOBS) | tee build/sweeps_fs.txt
	python3 scripts/sweeps.py build/sweeps_bias.txt build/sweeps_fs.txt > doc/sweeps.md

# CROSSINGS
# Outside CI: each block's shortest bench once at each crossing of the specification's ranges,
# recorded in doc/crossings.md, failures included.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply_res_high ff_hot_low_supply_res_low ff_cold_res_high ss_hot_res_low ss_cold_res_low
crossings: build/requirements.done layout
	rm -rf build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml loop startup fs envelope --corner $$corner --samples 0 --out build/crossings/$$corner | tail -n 1; \
	done
	python3 scripts/runs_table.py crossings build/crossings > doc/crossings.md

# SEGMENTED CHANNEL
# Outside CI: fs and flat with M1 to M4 in three series channel segments, against the same rows,
# beside the same benches as drawn; recorded in doc/nqs.md.
NQS_CORNERS := tt ss_hot
nqs: build/requirements.done
	rm -rf build/nqs
	mkdir -p build/nqs
	python3 scripts/segment_core.py cells/lsq_core.sp > build/nqs/lsq_core.sp
	for corner in $(NQS_CORNERS); do \
	  signoff sim $(CONFIG) fs flat --corner $$corner --samples 0 --schematic --out build/nqs/runs/$${corner}_quasistatic | tail -n 1; \
	  signoff sim sweeps/nqs.toml fs flat --corner $$corner --samples 0 --out build/nqs/runs/$${corner}_segmented | tail -n 1; \
	done
	python3 scripts/runs_table.py nqs build/nqs/runs > doc/nqs.md

# MODEL SWEEPS
# Outside CI: two-tone power, conversion over the band and a 1000-sample offset histogram on the
# model at each corner, from the model bench's parameters; recorded in doc/model_sweeps.md.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
MODEL_JOBS ?= 3
model-sweeps: build/requirements.done layout
	rm -rf build/model/runs
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(MODEL_JOBS) --out build/model/runs | tail -n 1
	python3 model/sweeps.py sweeps --runs build/model/runs

# MODEL SPEED
# Outside CI: the model's 40-point two-tone sweep against one transistor two-tone run at tt, by wall
# time in one run; recorded in its own section of doc/model_sweeps.md.
model-speed: build/requirements.done layout
	python3 model/sweeps.py speed

# LAYOUT
# lsq_core drawn by scripts/layout_core.py; its plot in doc/ comes from KLayout's Python module, which
# this kind of machine's tool Python has
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout layout_plot
layout: build/requirements.done
	python3 scripts/layout_core.py build/gds/lsq_core.gds

layout_plot: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/lsq_core.gds doc/lsq_core.png 900

# CORE RC
# Outside CI: the core bench at the five corners with capacitance only (signoff/lsq_core.toml) and with
# wire resistance too (sweeps/core_rc.toml), recorded in doc/core_rc.md, failures included; rerun
# with every change to the core's layout (the design review, AR-3). The sims' exit codes are left to
# scripts/core_rc.py, which lists each corner that missed or gave no figure and then exits 1.
.PHONY: core-rc
CORE_RC_RUNS := build/core_rc
CORE_RC_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
CORE_RC_JOBS ?= 2
CORE_RC_COMMAND := signoff sim sweeps/core_rc.toml core --corner $(CORE_RC_CORNERS)
core-rc: build/requirements.done layout
	rm -rf $(CORE_RC_RUNS)
	signoff sim signoff/lsq_core.toml core --corner $(CORE_RC_CORNERS) -j $(CORE_RC_JOBS) --out $(CORE_RC_RUNS)/c | tail -n 1
	$(CORE_RC_COMMAND) -j $(CORE_RC_JOBS) --out $(CORE_RC_RUNS)/rc | tail -n 1
	python3 scripts/core_rc.py --c $(CORE_RC_RUNS)/c --rc $(CORE_RC_RUNS)/rc --config sweeps/core_rc.toml \
	  --command "$(CORE_RC_COMMAND) -j $(CORE_RC_JOBS)" --out doc/core_rc.md

# CONTRIBUTORS
# Outside CI: every device's threshold stepped by 1 mV (passives by 1%) at tt and ss_hot, and the
# 30-sample offset run, into doc/offset_contributors.md and doc/fullscale_contributors.md.
CONTRIBUTORS_JOBS ?= 3
contributors: build/requirements.done
	mkdir -p build/contributors
	python3 scripts/contributors.py devices > build/contributors/devices.inc
	signoff sim sweeps/contributors.toml contributors -j $(CONTRIBUTORS_JOBS) --out build/contributors/steps --at step_index=$$(python3 scripts/contributors.py indices build/contributors/devices.inc)
	signoff sim $(CONFIG) offset --corner tt,ss_hot --schematic -j $(CONTRIBUTORS_JOBS) --out build/contributors/samples
	python3 scripts/contributors.py tables build/contributors/steps build/contributors/samples doc/offset_contributors.md doc/fullscale_contributors.md

# DATASHEET
# Outside CI: every bench, the model and the output interface at the five corners, the offset samples
# and full scale over temperature, then doc/datasheet.md and its plots from those runs (scripts/datasheet.py).
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
DATASHEET_JOBS ?= 3
datasheet: build/requirements.done layout tables
	rm -rf $(DATASHEET_RUNS)
	signoff sim $(CONFIG) fs flat envelope twotone snr idd startup loop swing --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/corners | tail -n 1
	signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/model | tail -n 1
	signoff sim sweeps/interface.toml interface --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/interface | tail -n 1
	signoff sim $(CONFIG) offset -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/samples | tail -n 1
	signoff sim $(CONFIG) fs --corner tt,ss_hot,ff_hot --samples 0 --at temp=$(TEMPERATURES) -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/temperature | tail -n 1
	python3 scripts/datasheet.py --corners $(DATASHEET_RUNS)/corners --model $(DATASHEET_RUNS)/model --samples $(DATASHEET_RUNS)/samples \
	  --temperature $(DATASHEET_RUNS)/temperature --interface $(DATASHEET_RUNS)/interface --sizing build/sizing \
	  --gds build/gds/lsq_core.gds --out doc

# OFFSET YIELD
# Outside CI: the offset bench on 200 samples at ss_hot and ff_hot on a seed that CI does not use,
# then doc/offset_yield.md (scripts/offset_yield.py) with sigma's confidence interval.
.PHONY: offset-yield
OFFSET_YIELD_RUNS := build/offset_yield
OFFSET_YIELD_CORNERS := ss_hot,ff_hot
OFFSET_YIELD_SEED := 7
OFFSET_YIELD_JOBS ?= 3
OFFSET_YIELD_COMMAND := signoff sim $(CONFIG) offset --corner $(OFFSET_YIELD_CORNERS) --samples 200 --seed $(OFFSET_YIELD_SEED)
offset-yield: build/requirements.done layout
	$(OFFSET_YIELD_COMMAND) -j $(OFFSET_YIELD_JOBS) --out $(OFFSET_YIELD_RUNS) | tail -n 3
	python3 scripts/offset_yield.py --run $(OFFSET_YIELD_RUNS) --corners $(OFFSET_YIELD_CORNERS) --seed $(OFFSET_YIELD_SEED) \
	  --command "$(OFFSET_YIELD_COMMAND)" --out doc/offset_yield.md

# TESTS AND SIGN-OFF
# The whole circuit with the extracted core, then the core alone with its DRC, LVS and layout fault
test: build/requirements.done layout
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/lsq_core.toml

clean:
	rm -rf build
