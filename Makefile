# enwind-rectifier

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/rectifier.toml
CORNERS := tt ss_cold ss_hot ff_cold
OFFSET_CORNERS := ss_cold ss_hot ff_cold
COSIM := build/rtl/cal_ctrl_cosim.vvp
comma := ,
space := $(subst ,, )

.PHONY: all rtl gds layout typ corners bridge logic pytest deps test clean

all: typ

# Build the co-simulated logic
rtl: $(COSIM)

$(COSIM): rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	@echo "compiling $@"
	iverilog -g2012 -o $@ rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

# Draw the drawn blocks, always, because a planted fault patches a script
DRAWN := comparator driver detector

gds:
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# Draw and check the drawn blocks, then picture them
layout: deps gds
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py $$cell || exit 1; done

# Simulate the whole rectifier at typical, printing the bench's progress
# signoff prints a bench's output only once it has finished, so the bench's
# own log is followed while it runs.
TYP := build/typ

typ: deps rtl gds
	@mkdir -p build
	@rm -rf $(TYP)
	@echo "signoff sim $(CONFIG) rectifier --corner tt --at fin=200e3 --out $(TYP)"
	@signoff sim $(CONFIG) rectifier --corner tt --at fin=200e3 --out $(TYP) > $(TYP).log 2>&1 & pid=$$!; \
	$(PYTHON) -m measure.follow $(TYP) $$pid; \
	wait $$pid; status=$$?; \
	echo "=== signoff sim"; cat $(TYP).log; exit $$status

# Simulate every corner and the mismatch set
corners: deps rtl gds
	@for corner in $(CORNERS); do \
	    echo "rectifier at $$corner"; \
	    signoff sim $(CONFIG) rectifier --corner $$corner --at fin=200e3 || exit 1; \
	done
	@for corner in $(OFFSET_CORNERS); do \
	    echo "offset mismatch set at $$corner"; \
	    signoff sim $(CONFIG) offset --corner $$corner --samples 30 || exit 1; \
	done

# Record the body-diode drop at every corner
bridge: deps gds
	@for corner in $(CORNERS); do signoff sim $(CONFIG) bridge --corner $$corner || exit 1; done

logic:
	bash tb/run_logic.sh

# Simulate the regulator and the clamp: the block benches at every corner,
# the regulated whole circuit at tt and the surge at ss_hot and ff_cold
.PHONY: supply
supply: deps rtl gds
	signoff sim $(CONFIG) regulator regulator_loop clamp_leak --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/supply/blocks
	signoff sim $(CONFIG) surge --corner ss_hot,ff_cold -j 2 --out build/supply/surge
	signoff sim $(CONFIG) regulated --corner tt --out build/supply/regulated

# Take the logic through the OpenROAD flow and its benches on the netlist
.PHONY: flow
flow: deps
	bash flow/run.sh build/flow

# Run the whole circuit and fit the model at every corner, then tabulate
.PHONY: model
model: deps rtl gds
	signoff sim $(CONFIG) rectifier --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/model
	$(PYTHON) -m model.table build/model/spec/rectifier doc/model.csv

# Install the Python packages that the benches, the model and the tests use
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || { \
	    echo "installing the Python packages of requirements.txt from PyPI"; \
	    $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt; }

pytest: deps
	$(PYTHON) -m pytest -v tests

# Own tests, then signoff on every configuration side by side
# The rectifier configuration runs a job a core, and each of its four
# whole-circuit jobs runs its model decks beside it. The three small
# configurations take one job each beside it. Every run at once ran out of
# memory, because each ngspice run takes about 400 MB while it reads the kit's
# models.
RECTIFIER_JOBS := $(shell nproc)
SMALL_JOBS := 1

test: deps rtl gds pytest logic
	@mkdir -p build/logs
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	pids=""; \
	for config in $$configs; do \
	    name=$$(basename $$config .toml); \
	    jobs=$(SMALL_JOBS); [ $$name = rectifier ] && jobs=$(RECTIFIER_JOBS); \
	    echo "signoff run -j $$jobs $$config started, log in build/logs/$$name.log"; \
	    signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $$configs; do \
	    echo "=== signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$failed

clean:
	rm -rf build

# Records: code sweep, passive bridge, trim search, 500 kHz run and datasheet
RECORDS := build/records
SWEEP_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
RECORD_JOBS ?= 3

.PHONY: cal-sweep
cal-sweep: deps
	@test -f build/gds/comparator.gds || $(MAKE) gds
	@mkdir -p $(RECORDS)
	@status=0; \
	/usr/bin/time -f "%e %U %S" -o $(RECORDS)/cal_sweep.time \
	    signoff sim $(CONFIG) cal_sweep --corner tt --at code=$(SWEEP_CODES) -j $(RECORD_JOBS) || status=$$?; \
	$(PYTHON) -m measure.records cal_sweep --runs build/signoff/rectifier.sim.cal_sweep/spec/cal_sweep \
	    --out doc/cal_sweep.csv --time $(RECORDS)/cal_sweep.time || exit 1; \
	exit $$status

.PHONY: passive
passive: deps
	@status=0; signoff sim $(CONFIG) passive --corner tt || status=$$?; \
	$(PYTHON) -m measure.records passive --runs build/signoff/rectifier.sim.passive/spec/passive --out doc/passive.csv || exit 1; \
	exit $$status

.PHONY: trim
trim: deps
	@test -f build/gds/comparator.gds || $(MAKE) gds
	@mkdir -p $(RECORDS)
	@status=0; \
	/usr/bin/time -f "%e %U %S" -o $(RECORDS)/trim.time \
	    signoff sim $(CONFIG) trim --corner ss_cold,ss_hot,ff_cold --samples 30 -j $(RECORD_JOBS) || status=$$?; \
	$(PYTHON) -m measure.records trim --runs build/signoff/rectifier.sim.trim/spec/trim \
	    --out doc/trim.csv --time $(RECORDS)/trim.time || exit 1; \
	exit $$status

# The whole rectifier at tt and 500 kHz on transistors, no model
# signoff sim exits 1 here, because the rows that read the model have no value
# off 200 kHz, so the record's own status decides.
.PHONY: pce-500k
pce-500k: deps rtl gds
	@mkdir -p $(RECORDS)
	@/usr/bin/time -f "%e %U %S" -o $(RECORDS)/pce_500k.time \
	    signoff sim $(CONFIG) rectifier --corner tt --at fin=500e3 --out build/pce_500k \
	    || echo "signoff sim exited 1: the rows that read the model have no value at 500 kHz"
	$(PYTHON) -m measure.records pce_500k --runs build/pce_500k/spec/rectifier \
	    --out doc/pce_500k.csv --time $(RECORDS)/pce_500k.time

.PHONY: datasheet
datasheet: deps
	$(PYTHON) doc/datasheet.py $(if $(RUN),--run "$(RUN)")
