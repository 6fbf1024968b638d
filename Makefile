CONFIG := signoff/begonia_ramp.toml

.PHONY: all build check test signoff clean

all: build
	signoff sim $(CONFIG) macro --corner tt --samples 0

build: logic

test: logic-test
	tclsh tests/all.tcl

check: build test
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/logic.mk
