CONFIG  := signoff/begonia_ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build check test clean

all: build
	signoff sim $(CONFIG) macro --corner tt --samples 0

build: logic layout model

test: logic-test
	tclsh tests/all.tcl

# every configuration runs, and one that fails fails the target
check: build test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

include rtl/logic.mk
include model/model.mk
include model/records.mk
include flow/flow.mk
include layout/layout.mk

# crossing corners, outside CI: the block benches and the macro's benches once at every corner that
# crosses the extremes of the specification's ranges, as configuration:bench:samples, logs in build/crossings
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' benches/crossing_corners.toml | paste -sd, -)
CROSSING_RUNS    ?= begonia_ramp:current:0 begonia_ramp:comparator:0 begonia_ramp:noise:0 \
                    begonia_ramp:linearity:0 begonia_ramp:supply:0 begonia_ramp:macro:0 begonia_ramp:gain:0 \
                    begonia_ramp:cds:0 begonia_ramp:sensitivity:0 begonia_ramp:vdd_step:0 trim_dac:trim_dac:10 \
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

# committed pictures: the datasheet's curves from their own runs at the three corners, and the drawn core
PYTHON_EXE ?= python3
PLOT_CORES ?= 3
PLOTS      := build/plots

.PHONY: plots
plots: layout sweep column
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) linearity --corner tt,ss_cold,ff_hot --samples 0 -j $(PLOT_CORES) \
	  --out $(PLOTS)/linearity > $(PLOTS)/linearity.log 2>&1 || { tail -20 $(PLOTS)/linearity.log; exit 1; }
	signoff sim $(CONFIG) noise --corner ff_hot --samples 0 --out $(PLOTS)/noise > $(PLOTS)/noise.log 2>&1 \
	  || { tail -20 $(PLOTS)/noise.log; exit 1; }
	for corner in tt ss_cold ff_hot; do \
	  tclsh doc/plots/plot_data.tcl inl $(PLOTS)/linearity/spec/linearity/$$corner/ramp_fine.txt $(PLOTS)/inl_$$corner.dat \
	    || exit 1; \
	done
	tclsh doc/plots/plot_data.tcl noise $(PLOTS)/noise/spec/noise/ff_hot/noise_spectrum.txt $(PLOTS)/noise.dat
	gnuplot -e "tt='$(PLOTS)/inl_tt.dat'; slow='$(PLOTS)/inl_ss_cold.dat'; fast='$(PLOTS)/inl_ff_hot.dat'; \
	  output='doc/ramp_inl.png'" doc/plots/ramp_inl.gp
	gnuplot -e "spectrum='$(PLOTS)/noise.dat'; output='doc/noise.png'" doc/plots/noise.gp
	gnuplot -e "model='build/column/model.dat'; transistors='build/column/transistor.dat'; \
	  output='doc/column.png'" doc/plots/column.gp
	gnuplot -e "cold='build/sweep/sweep_tt_cold.dat'; room='build/sweep/sweep_tt.dat'; hot='build/sweep/sweep_tt_hot.dat'; \
	  output='doc/code_sweep.png'" doc/plots/sweep.gp
	$(PYTHON_EXE) doc/layout_picture.py build/layout doc/core_layout.png
