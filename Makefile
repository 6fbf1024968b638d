CONFIG  := signoff/begonia_ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build check test clean

all: build
	signoff sim $(CONFIG) macro --corner tt --samples 0

build: logic layout

test: logic-test
	tclsh tests/all.tcl

# every configuration runs, and one that fails fails the target
check: build test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

include rtl/logic.mk
include layout/layout.mk

# crossing corners, outside CI: the block benches and the macro's benches once at every corner that
# crosses the extremes of the specification's ranges, as configuration:bench:samples, logs in build/crossings
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossing_corners.toml | paste -sd, -)
CROSSING_RUNS    ?= begonia_ramp:current:0 begonia_ramp:comparator:0 begonia_ramp:noise:0 \
                    begonia_ramp:linearity:0 begonia_ramp:supply:0 begonia_ramp:macro:0 trim_dac:trim_dac:10 \
                    ramp_mirror:ramp_mirror:0 reset_switch:reset_switch:0 ramp_cap:ramp_cap:0
CROSSING_CORES   ?= 4

.PHONY: crossings
crossings: build
	mkdir -p build/crossings
	status=0; for run in $(CROSSING_RUNS); do \
	  config=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; samples=$${rest#*:}; \
	  cat signoff/$$config.toml benches/crossing_corners.toml > build/crossings/$$config.toml; \
	  signoff sim build/crossings/$$config.toml $$bench --corner $(CROSSING_CORNERS) --samples $$samples \
	    -j $(CROSSING_CORES) --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 \
	    || { echo "$$bench failed, see build/crossings/$$bench.log"; status=1; }; \
	done; \
	grep -h -E '^row ' build/crossings/*.log; exit $$status

# committed pictures, made from the drawn layout
PYTHON_EXE ?= python3

.PHONY: plots
plots: layout
	$(PYTHON_EXE) doc/layout_picture.py build/layout doc/core_layout.png
