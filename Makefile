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

.PHONY: all netlist logic lock test unit behavioural bench signoff clean

all: netlist logic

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

# boost FSM compiled for ngspice's d_cosim (Icarus)
logic: build/logic/boost_fsm.vvp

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

# the transistor loop at tt: locks and prints its figures
lock: all
	signoff sim $(CONFIG) loop --corner tt

unit: build/logic/boost_fsm_tb.vvp
	python3 -m unittest discover -s tests/unit
	vvp -n build/logic/boost_fsm_tb.vvp

build/logic/boost_fsm_tb.vvp: logic/boost_fsm.sv tests/logic/boost_fsm_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

test: all unit
	signoff run $(CONFIG)

clean:
	rm -rf build
