# enwind-rectifier

PYTHON ?= python3
CONFIG := signoff/rectifier.toml
CORNERS := tt ss_cold ss_hot ff_cold
OFFSET_CORNERS := ss_cold ss_hot ff_cold
COSIM := build/rtl/cal_ctrl_cosim.vvp

.PHONY: all rtl typ corners bridge logic pytest deps test clean

all: typ

# Build the co-simulated logic
rtl: $(COSIM)

$(COSIM): rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	@echo "compiling $@"
	iverilog -g2012 -o $@ rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

# Simulate the whole rectifier at typical
typ: rtl
	signoff sim $(CONFIG) rectifier --corner tt --at fin=200e3

# Simulate every corner and the mismatch set
corners: rtl
	@for corner in $(CORNERS); do \
	    echo "rectifier at $$corner"; \
	    signoff sim $(CONFIG) rectifier --corner $$corner --at fin=200e3 || exit 1; \
	done
	@for corner in $(OFFSET_CORNERS); do \
	    echo "offset mismatch set at $$corner"; \
	    signoff sim $(CONFIG) offset --corner $$corner --samples 30 || exit 1; \
	done

# Record the body-diode drop at every corner
bridge:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) bridge --corner $$corner || exit 1; done

logic:
	bash tb/run_logic.sh

# Install the Python packages that the tests use
deps:
	$(PYTHON) -c "import scipy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -v tests

# Own tests, then signoff on every configuration
test: deps rtl pytest logic
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
