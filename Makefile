CELLS := ota bias sampler cdac clkgen
BENCHES := transfer settle startup clgain power loop noise modeswitch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/tenpull.toml
CORNER ?= tt
PYTHON ?= python3

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup netlist stimulus layout cosim gatelevel stage test sim signoff logic flow crossed noise-breakdown plots cost clean

all: netlist stimulus layout cosim

setup: build/.setup

build/.setup: requirements.txt tools/setup.sh
	bash tools/setup.sh
	@mkdir -p build && touch $@

netlist: $(CELLS:%=build/sim/%.spice) $(CELLS:%=build/lvs/%.spice)

build/lvs/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -Eq '\bnet[0-9]+\b' $@ || { echo "$@: unnamed net, a pin of $< is unconnected"; exit 1; }

build/sim/%.spice: build/lvs/%.spice tools/wireload.py $(wildcard cells/*.wires)
	@mkdir -p $(dir $@)
	$(PYTHON) tools/wireload.py $< $@ $(if $(wildcard cells/$*.wires),--wires cells/$*.wires)

# stage_ctrl's rtl for d_cosim, through verilator. vlnggen names its output after the
# first .v source, of which there is none here, so it writes .so in its own folder
cosim: build/sim/stage_ctrl.so

build/sim/stage_ctrl.so: rtl/stage_ctrl.sv spice/stage_ctrl_cosim.sv
	@rm -rf build/sim/cosim && mkdir -p build/sim/cosim
	cd build/sim/cosim && ngspice vlnggen -- --top-module stage_ctrl_cosim \
		$(CURDIR)/spice/stage_ctrl_cosim.sv $(CURDIR)/rtl/stage_ctrl.sv > vlnggen.log 2>&1
	@test -s build/sim/cosim/.so || { tail -20 build/sim/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/sim/cosim/.so $@

# the routed stage_ctrl as the kit's standard cells, for the cost comparison in the README
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GATE_PORTS := vdd vss clk rst_n mode latched0 latched1 latched2 latched3 latched4 latched5 code0 code1 code2 img preset ready

gatelevel: build/sim/stage_ctrl_gates.spice

build/flow/stage_ctrl/final.v build/flow/stage_ctrl/final.spef &: rtl/stage_ctrl.sv $(wildcard flow/*)
	bash flow/run.sh

build/sim/stage_ctrl_gates.spice: build/flow/stage_ctrl/final.v build/flow/stage_ctrl/final.spef tools/gatelevel.py
	$(PYTHON) tools/gatelevel.py build/flow/stage_ctrl/final.v build/flow/stage_ctrl/final.spef $@ \
		--kit $(KIT_CELLS) --ports "$(GATE_PORTS)"

stimulus: $(BENCHES:%=build/stim/%.sp) build/stim/loop_frozen.sp build/stim/noise_frozen.sp

build/stim/%.sp: tenpull/schedule.py tenpull/stimulus.py
	$(PYTHON) -m tenpull.stimulus build/stim $*

build/stim/%_frozen.sp: tenpull/frozen.py tenpull/schedule.py
	$(PYTHON) -m tenpull.frozen build/stim $*

# Magic can exit 0 on a failed script, so the gds itself is checked
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl < /dev/null > build/layout/ota.log 2>&1
	@test -s $@ || { tail -20 build/layout/ota.log; echo "magic wrote no $@"; exit 1; }

doc/ota_layout.png: build/layout/ota.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# the schematic as xschem prints it, on a virtual display
doc/ota_schematic.png: cells/ota.sch
	@mkdir -p build
	timeout 120 xvfb-run -a -s "-screen 0 1600x1200x24" xschem --rcfile $(XSCHEMRC) \
		--tcl 'set dark_colorscheme 0' --command "xschem print png $(CURDIR)/$@ 3000 740; exit" $< > build/schematic_png.log 2>&1
	@test -s $@ || { tail -5 build/schematic_png.log; echo "xschem wrote no $@"; exit 1; }

# the stage at the typical corner, both modes
stage: setup all
	signoff sim $(CONFIG) transfer --corner tt
	signoff sim $(CONFIG) settle --corner tt

sim: setup all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# stage_ctrl testbench around the model and its reset test, in Icarus
logic:
	$(PYTHON) -m tenpull.logic

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration in signoff/, the locked limits files aside. they run side by side,
# because the core's layout checks and short runs alone would leave most cores idle for
# minutes; each prints its log when all have ended, and any failed run fails the target
test: setup all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# stage_ctrl through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

# crossed corners outside the lock, recorded in doc/crossed_corners.md
crossed: setup all
	$(PYTHON) sweeps/crossed.py

# noise estimate by device group, recorded in doc/noise_breakdown.md
noise-breakdown: setup all
	PYTHONPATH=. $(PYTHON) sweeps/noise_breakdown.py

# figures of doc/datasheet.md, from signoff sim runs under build/plots. a run folder
# without its commit stamp is run again, two at a time
plots: setup all
	$(PYTHON) tools/plots.py

# cpu time and time points of every run of the last sign-off, from the rusage lines in its logs
RUNS ?= build/signoff/$(basename $(notdir $(CONFIG)))

cost:
	$(PYTHON) tools/cost.py $(RUNS)

clean:
	rm -rf build
