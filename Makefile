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
layout: gds
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py $$cell || exit 1; done

# Simulate the whole rectifier at typical
typ: rtl gds
	signoff sim $(CONFIG) rectifier --corner tt --at fin=200e3

# Simulate every corner and the mismatch set
corners: rtl gds
	@for corner in $(CORNERS); do \
	    echo "rectifier at $$corner"; \
	    signoff sim $(CONFIG) rectifier --corner $$corner --at fin=200e3 || exit 1; \
	done
	@for corner in $(OFFSET_CORNERS); do \
	    echo "offset mismatch set at $$corner"; \
	    signoff sim $(CONFIG) offset --corner $$corner --samples 30 || exit 1; \
	done

# Record the body-diode drop at every corner
bridge: gds
	@for corner in $(CORNERS); do signoff sim $(CONFIG) bridge --corner $$corner || exit 1; done

logic:
	bash tb/run_logic.sh

# Take the logic through the OpenROAD flow and its benches on the netlist
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# Run the whole circuit and fit the model at every corner, then tabulate
.PHONY: model
model: rtl gds
	signoff sim $(CONFIG) rectifier --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/model
	$(PYTHON) -m model.table build/model/spec/rectifier doc/model.csv

# Install the Python packages that the tests use
deps:
	$(PYTHON) -c "import scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -v tests

# Own tests, then signoff on every configuration side by side
# Each configuration may start five runs more than the machine has cores,
# so that the five whole-circuit runs start at once and the short runs fill
# in. Every run at once ran out of memory, because each ngspice run takes
# about 400 MB while it reads the kit's models.
RUNS := $(shell echo $$(( $$(nproc) + 5 )))

test: deps rtl gds pytest logic
	@mkdir -p build/logs
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	pids=""; \
	for config in $$configs; do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config started, log in build/logs/$$name.log"; \
	    signoff run -j $(RUNS) $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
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

# Records: code sweep, passive bridge, trim search and datasheet
RECORDS := build/records
SWEEP_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
RECORD_JOBS ?= 3

.PHONY: cal-sweep
cal-sweep:
	@test -f build/gds/comparator.gds || $(MAKE) gds
	@mkdir -p $(RECORDS)
	@status=0; \
	/usr/bin/time -f "%e %U %S" -o $(RECORDS)/cal_sweep.time \
	    signoff sim $(CONFIG) cal_sweep --corner tt --at code=$(SWEEP_CODES) -j $(RECORD_JOBS) || status=$$?; \
	$(PYTHON) -m measure.records cal_sweep --runs build/signoff/rectifier.sim.cal_sweep/spec/cal_sweep \
	    --out doc/cal_sweep.csv --time $(RECORDS)/cal_sweep.time || exit 1; \
	exit $$status

.PHONY: passive
passive:
	@status=0; signoff sim $(CONFIG) passive --corner tt || status=$$?; \
	$(PYTHON) -m measure.records passive --runs build/signoff/rectifier.sim.passive/spec/passive --out doc/passive.csv || exit 1; \
	exit $$status

.PHONY: trim
trim:
	@test -f build/gds/comparator.gds || $(MAKE) gds
	@mkdir -p $(RECORDS)
	@status=0; \
	/usr/bin/time -f "%e %U %S" -o $(RECORDS)/trim.time \
	    signoff sim $(CONFIG) trim --corner ss_cold,ss_hot,ff_cold --samples 30 -j $(RECORD_JOBS) || status=$$?; \
	$(PYTHON) -m measure.records trim --runs build/signoff/rectifier.sim.trim/spec/trim \
	    --out doc/trim.csv --time $(RECORDS)/trim.time || exit 1; \
	exit $$status

.PHONY: datasheet
datasheet: deps
	$(PYTHON) doc/datasheet.py $(if $(RUN),--run "$(RUN)")
