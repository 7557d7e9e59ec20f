# MAPID build: leaf netlists from the schematics, benches, sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mapid.toml
export OMP_NUM_THREADS := 1

LEAVES := pfd cp lf vco_ring vco_v2i outbuf divbuf prescaler23 pcounter bias \
          vcforce vcmon ctrl_filter ctrl_pd ctrl_vi ctrl_wincomp
SCHEMATICS := $(wildcard $(LEAVES:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/cells/%.spice)

.PHONY: all netlist logic lock speedup noise-sweep test unit behavioural bench signoff clean kit-test kit-corners

all: netlist logic layout

# xschem writes each leaf as a subcircuit named after its file
netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells:
	mkdir -p $@

# boost FSM compiled for ngspice's d_cosim (Icarus); mapid_ctrl compiled
logic: build/logic/boost_fsm.vvp build/logic/mapid_ctrl.vvp

build/logic/boost_fsm.vvp: logic/boost_fsm.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# behavioural reference loop (ideal blocks, the FSM through d_cosim)
behavioural: logic
	@mkdir -p build/behavioural
	cd build/behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp > run.log 2>&1 \
	  || { tail -20 run.log; exit 1; }
	python3 benches/loop_behavioural.py build/behavioural

# one bench at one corner while designing: make bench BENCH=pfd CORNER=tt
BENCH ?= loop
CORNER ?= tt
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the transistor loop at tt: locks and prints its figures; the bench's own log is shown as it runs
LOCK_OUT := build/signoff/lock
lock: all
	@rm -rf $(LOCK_OUT); log=$(LOCK_OUT)/spec/loop/tt/command.log; \
	signoff sim $(CONFIG) loop --corner tt --out $(LOCK_OUT) & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ ! -f $$log ]; do sleep 1; done; \
	[ ! -f $$log ] || tail --pid=$$pid -n +1 -f $$log; \
	wait $$pid

# the loop bench's lock run at tt with boost and with boost held off (outside CI)
speedup: all
	signoff sim $(CONFIG) speedup --corner tt

# the noise bench's figures at every N from 14 to 22 at tt; the table in build/noise_sweep_tt.md
noise-sweep: all
	signoff sim $(CONFIG) noise_sweep --corner tt --out build/noise_sweep

unit: build/logic/boost_fsm_tb.vvp logic-check kit-test
	python3 -m unittest discover -s tests/unit
	vvp -n build/logic/boost_fsm_tb.vvp

build/logic/boost_fsm_tb.vvp: logic/boost_fsm.sv tests/logic/boost_fsm_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# mapid_ctrl: package against model/constants.py, reset test in Icarus, synthesis; the whole logic bench
LOGIC_SOURCES := $(addprefix logic/,mapid_pkg.sv sync.sv reset_sync.sv count.sv refmon.sv bandsearch.sv trim.sv lockdet.sv \
                   regs.sv seq.sv boost_fsm.sv mapid_ctrl.sv)
.PHONY: logic-check logic-package logic-reset logic-synth logic-bench

logic-check: logic-package logic-reset logic-synth
	python3 -m unittest discover -s tests/logic -p 'test_*.py'

logic-package:
	python3 logic/make_pkg.py --check

build/logic/mapid_ctrl.vvp: $(LOGIC_SOURCES)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/mapid_ctrl_reset_tb.vvp: $(LOGIC_SOURCES) tests/logic/mapid_ctrl_reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

logic-reset: build/logic/mapid_ctrl_reset_tb.vvp
	vvp -n $<

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log logic/synth.ys

logic-bench: logic
	python3 benches/logic_bench.py

# integration kit: the packaged SystemVerilog model against the Python model at tt, from cold and through an N step
kit-test:
	python3 kit/make_model_pkg.py --check
	python3 -m unittest discover -s tests/kit
	python3 kit/check_model.py --corner tt --ndiv 22

# the same at every corner (outside CI); its table goes into kit/model.md
kit-corners:
	python3 kit/check_model.py --corner tt,ss_hot,ff_cold,ff_hot --ndiv 22 --record

# mapid_ctrl through the stock ORFS flow on sky130hd (logic/flow/config.mk), as the flow bench prints it
.PHONY: flow logic-sources
flow:
	signoff sim $(CONFIG) flow -j 2

logic-sources:
	@echo $(LOGIC_SOURCES)

# the datasheet and its figures from a sign-off run (a run folder, or build/signoff with one for each
# configuration); make datasheet OUT="/tmp/a/out /tmp/b/out" RUN="CI run of commit abc1234"
OUT ?= build/signoff
RUN ?=
.PHONY: datasheet
datasheet:
	python3 doc/make_datasheet.py --readme README.md $(if $(RUN),--run "$(RUN)") $(OUT)

test: all unit
	status=0; signoff run $(CONFIG) || status=$$?; signoff run signoff/vco_ring.toml || status=$$?; exit $$status

clean:
	rm -rf build

# each block's shortest bench once at the corner crossings of benches/crossings.toml (outside CI, two
# simulations at a time, no mismatch samples); the loop only at its count-run point;
# make crossings CROSS_RUNS="pfd bias"
CROSS_CONFIG := benches/crossings.toml
CROSS_CORNERS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSS_RUNS ?= pfd pump divider bias vco buffer controller loop@ff_hot_low
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@failed=""; \
	for run in $(CROSS_RUNS); do \
	  bench=$${run%@*}; corners=$(CROSS_CORNERS); \
	  case $$run in *@*) corners=$${run#*@};; esac; \
	  echo "crossings: $$bench at $$corners"; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corners -j 2 --samples 0 --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  tail -n 40 build/crossings/$$bench.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi

# the drawn ring: layout from its script, the kit's DRC decks (Magic's full rules, KLayout's), LVS (Magic's
# extraction against the schematic with netgen), a capacitance-only extraction, its picture, its own sign-off
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING := build/layout
.PHONY: layout layout-drc layout-lvs layout-pex layout-png layout-signoff

layout: $(RING)/vco_ring.gds $(RING)/vco_ring.spice

$(RING)/vco_ring.gds: layout/vco_ring.tcl
	@mkdir -p $(RING)
	@rm -f $@
	cd $(RING) && $(MAGIC) $(CURDIR)/layout/vco_ring.tcl > layout.log 2>&1
	@grep -q '^LAYOUT DONE' $(RING)/layout.log || { tail -20 $(RING)/layout.log; rm -f $@; exit 1; }

# the schematic as drawn: the netlist without its wire loads (ideal capacitors), which the extraction replaces
$(RING)/vco_ring.spice: build/cells/vco_ring.spice
	@mkdir -p $(RING)
	grep -v -i '^c' $< > $@

layout-drc: $(RING)/vco_ring.gds
	cd $(RING) && $(MAGIC) $(CURDIR)/layout/drc.tcl > magic_drc.log 2>&1
	cd $(RING) && klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=vco_ring.gds \
	  -rd top_cell=vco_ring -rd report=klayout_drc.lyrdb -rd thr=2 -rd feol=1 -rd beol=1 -rd offgrid=1 \
	  > klayout_drc.log 2>&1
	@grep -q '^release' $(RING)/klayout_drc.log || { echo "the KLayout deck stopped early"; exit 1; }
	@grep '^MAGIC DRC' $(RING)/magic_drc.log || { echo "Magic's DRC stopped early"; exit 1; }
	@echo "KLAYOUT DRC $$(grep -c '<item>' $(RING)/klayout_drc.lyrdb) errors"
	@grep -q '^MAGIC DRC 0 errors' $(RING)/magic_drc.log && ! grep -q '<item>' $(RING)/klayout_drc.lyrdb

layout-lvs: $(RING)/vco_ring.gds $(RING)/vco_ring.spice
	cd $(RING) && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract_lvs.log 2>&1
	cd $(RING) && netgen -batch lvs "vco_ring_lvs.spice vco_ring_flat" "vco_ring.spice vco_ring" \
	  $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out > netgen.log 2>&1
	@grep -E 'Final result|Property errors' $(RING)/lvs.out || { echo "netgen stopped early"; exit 1; }
	@grep -q 'Final result: Circuits match uniquely' $(RING)/lvs.out && ! grep -q 'Property errors' $(RING)/lvs.out

layout-pex: $(RING)/vco_ring.gds
	cd $(RING) && PEX=1 $(MAGIC) $(CURDIR)/layout/extract.tcl > extract_pex.log 2>&1
	@grep -q '^EXTRACT DONE' $(RING)/extract_pex.log || { tail -20 $(RING)/extract_pex.log; exit 1; }
	python3 layout/caps.py $(RING)/vco_ring_pex.spice

layout-png: $(RING)/vco_ring.gds
	klayout -zz -r layout/png.py -rd gds=$(RING)/vco_ring.gds -rd png=doc/vco_ring_layout.png \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-signoff: layout netlist
	signoff run signoff/vco_ring.toml
