CONFIG  := signoff/lvds_rx.toml
DESIGN  := bench/design.toml
BENCH   ?= prbs
CORNER  ?= tt
CORNERS := tt,slow_hot,slow_cold,fast_cold,fast_hot
comma   := ,
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# NETLIST=schematic runs the design targets with --schematic, extracted needs the drawn core
NETLIST  ?= extracted
SIM_FLAG := $(if $(filter schematic,$(NETLIST)),--schematic,)

# crossings outside the sign-off corners, defined in bench/design.toml
CROSSINGS    := ss_lowrc_hot ff_lowrc_hot sf_hot fs_hot sf_cold fs_cold
RAMP_CORNERS := slow_cold fast_hot
BLOCKS       := rx_input rx_tailgen rx_convert

.PHONY: receive test bench signoff stimulus cases layout layout_png operating split crossings cm_ramp datasheet model lint

receive: layout
	signoff sim $(CONFIG) prbs --corner tt --at vcm=0.1,1.2,3.2

test:
	tclsh tests/run.tcl

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/rx_core.toml

stimulus:
	tclsh bench/prbs_stimulus.tcl

cases:
	tclsh tests/cases/make_cases.tcl

# drawn core, blocks first, then the top cell that places them
# Magic exits 0 when a script stops on an error, so each log is read and each cell must be new.
layout:
	rm -rf build/layout build/layout_*.log
	mkdir -p build/layout
	for block in $(BLOCKS) rx_core; do \
	    log=build/layout_$$block.log; \
	    $(MAGIC) layout/$$block.tcl < /dev/null > $$log 2>&1; \
	    if [ $$? -ne 0 ] || grep -q '^Error' $$log || [ ! -f build/layout/$$block.mag ]; then \
	        cat $$log; echo "layout: layout/$$block.tcl failed, see $$log" >&2; exit 1; \
	    fi; \
	done

layout_png: layout
	signoff extract signoff/rx_core.toml rx_core --out build/signoff/rx_core.extract
	$(PYTHON_EXE) layout/render.py build/extracted/rx_core.gds doc/rx_core_layout.png

# model fit and comparison at every corner, and the fitted parameter files that ship with the model
model: layout
	signoff sim $(CONFIG) model --corner $(CORNERS)
	mkdir -p model/params
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	    cp build/signoff/lvds_rx.sim.model/spec/model/$$corner/lvds_rx_params.txt model/params/lvds_rx_$$corner.txt || exit 1; \
	done

lint:
	verilator --lint-only -Wall --timing model/lvds_rx.sv

# plots, characteristics and the README's corner table from the last sign-off runs
datasheet:
	command -v gnuplot || (apt-get update && apt-get install -y gnuplot-nox)
	echo 'package require json; package require csv; package require cmdline' | tclsh /dev/stdin || (apt-get update && apt-get install -y tcllib)
	tclsh doc/datasheet.tcl build/signoff/lvds_rx build/signoff/rx_core

# design tools; operating probes devices by name, so it runs on the schematic
operating: layout
	signoff sim $(DESIGN) operating --schematic --corner $(CORNERS)

split: layout
	signoff sim $(DESIGN) stage_split --corner $(CORNERS) --at vcm=0.1,3.2 \
	    $(if $(filter schematic,$(NETLIST)),--schematic --at extracted=0,)

# records kept in doc/, failures included, one section a netlist
crossings: layout
	rm -rf build/crossings/$(NETLIST)
	for corner in $(CROSSINGS); do \
	    signoff sim $(DESIGN) clock prbs --corner $$corner $(SIM_FLAG) --out build/crossings/$(NETLIST)/$$corner; \
	done
	tclsh bench/record.tcl crossings doc/crossings.rst $(NETLIST) build/crossings/$(NETLIST) \
	    "signoff sim $(DESIGN) clock prbs --corner CORNER $(SIM_FLAG)"

cm_ramp: layout
	rm -rf build/cm_ramp/$(NETLIST)
	for corner in $(RAMP_CORNERS); do \
	    signoff sim $(DESIGN) cm_ramp --corner $$corner $(SIM_FLAG) --out build/cm_ramp/$(NETLIST)/$$corner; \
	done
	tclsh bench/record.tcl cm_ramp doc/cm_ramp.rst $(NETLIST) build/cm_ramp/$(NETLIST) \
	    "signoff sim $(DESIGN) cm_ramp --corner CORNER $(SIM_FLAG)"
