CELLS := vtoi bias_bank schmitt integrator error_amp pwm_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= macro
CORNER ?= tt

# xschem wants a writable ~/.xschem, so it is given a home of its own under build/
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: setup netlist check sim test clean

netlist: $(NETLISTS)

setup:
	python3 -m pip install --quiet -r requirements.txt

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

check: setup netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: netlist
	signoff sim signoff/pwm_mod.toml $(BENCH) --corner $(CORNER)

test: setup
	python3 -m pytest -q tests

clean:
	rm -rf build
