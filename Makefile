# enwind-rectifier

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/rectifier.toml
CORNERS := tt ss_cold ss_hot ff_cold
OFFSET_CORNERS := ss_cold ss_hot ff_cold
COSIM := build/rtl/cal_ctrl_cosim.vvp

.PHONY: all rtl gds layout typ corners bridge logic pytest deps test clean

all: typ

# Build the co-simulated logic
rtl: $(COSIM)

$(COSIM): rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	@echo "compiling $@"
	iverilog -g2012 -o $@ rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

# Draw the comparator, always, because a planted fault patches its script
gds:
	$(PYTHON_EXE) layout/comparator.py

# Draw and check the comparator, then picture it
layout: gds
	signoff run signoff/comparator.toml
	$(PYTHON_EXE) layout/comparator_png.py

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

# Install the Python packages that the tests use
deps:
	$(PYTHON) -c "import scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -v tests

# Own tests, then signoff on every configuration side by side
test: deps rtl gds pytest logic
	@mkdir -p build/logs
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	pids=""; \
	for config in $$configs; do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config started, log in build/logs/$$name.log"; \
	    signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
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
