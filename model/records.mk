# long records on the model, outside CI: the code sweep over temperature and one 10-bit column
RECORD_CORES ?= 3

.PHONY: sweep column

# model fitted at -20, 27 and 85 C with its bit weights, then all 128 codes on it
sweep: build
	mkdir -p build/sweep
	cat $(CONFIG) benches/sweep_corners.toml > build/sweep/begonia_ramp.toml
	signoff sim build/sweep/begonia_ramp.toml model --corner tt_cold,tt,tt_hot --samples 0 -j $(RECORD_CORES) \
	  --out build/sweep/fit > build/sweep/fit.log 2>&1 || { tail -20 build/sweep/fit.log; exit 1; }
	status=0; for corner in tt_cold tt tt_hot; do \
	  echo "$$corner:"; \
	  tclsh measure/code_sweep.tcl build/sweep/fit/spec/model/$$corner/model_ends.txt build/sweep/sweep_$$corner.dat \
	    || status=1; \
	done; exit $$status

# code density of one column on the model's and the transistors' imaging ramps at the trimmed code, tt,
# each counted from its own release
column: build
	mkdir -p build/column
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/column/fit > build/column/fit.log 2>&1 \
	  || { tail -20 build/column/fit.log; exit 1; }
	run=build/column/fit/spec/model/tt; \
	code=$$(awk '$$1 == "trimmed_code" {print $$2}' $$run/model_parameters.txt); \
	test -n "$$code" || { echo "no trimmed code in $$run/model_parameters.txt"; exit 1; }; \
	status=0; \
	echo "model ramp, code $$code:"; \
	tclsh measure/column.tcl $$run/model_ramp_$$code.txt $$run/model_reset.txt build/column/model.dat || status=1; \
	echo "transistor ramp, code $$code:"; \
	tclsh measure/column.tcl $$run/transistor_ramp_$$code.txt $$run/transistor_reset_$$code.txt \
	  build/column/transistor.dat || status=1; \
	exit $$status
