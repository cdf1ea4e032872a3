CONFIG := signoff/dacsteercal.toml

.PHONY: all netlists cosim sim test signoff unit results crossings clean

all: netlists cosim

netlists:
	tclsh tools/netlist.tcl

cosim:
	tclsh tools/build_cosim.tcl

sim: all
	signoff sim $(CONFIG) dac --corner tt

signoff: all
	signoff run $(CONFIG)

unit:
	tclsh tests/all.tcl

test: all
	signoff run $(CONFIG); verdict=$$?; tclsh tests/all.tcl && exit $$verdict

results:
	tclsh tools/results.tcl

clean:
	rm -rf build spec

# Outside CI: each block's shortest bench at the crossings of the ranges
crossings: all
	tclsh tools/crossings.tcl
