CONFIG  := signoff/lvds_rx.toml
BENCH   ?= prbs
CORNER  ?= tt

.PHONY: receive test bench signoff stimulus cases

receive:
	signoff sim $(CONFIG) prbs --corner tt --at vcm=0.1,1.2,3.2

test:
	tclsh tests/run.tcl

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

stimulus:
	tclsh bench/prbs_stimulus.tcl

cases:
	tclsh tests/cases/make_cases.tcl
