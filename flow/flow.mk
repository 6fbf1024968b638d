.PHONY: flow

# the stock flow of the trim logic alone, into build/flow
flow:
	env -u SIGNOFF_DIR tclsh flow/flow.tcl
