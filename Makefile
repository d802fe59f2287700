CELLS := vtoi bias_bank schmitt integrator error_amp pwm_comp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= macro
CORNER ?= tt

# xschem wants a writable ~/.xschem, so it is given a home of its own under build/
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: setup netlist layout layout-png check sim test mismatch crossings model plots clean

netlist: $(NETLISTS)

# Every Python step runs from a virtual environment under build/, because the system's python3
# may be externally managed and refuse pip.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sawtooth.gds

# Magic runs in build/layout, so that its side files stay out of the sources
build/layout/sawtooth.gds: layout/sawtooth.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/layout/sawtooth.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@if grep '^CLASH' build/layout/magic.log; then rm -f $@; exit 1; fi
	@test -s $@

layout-png: doc/sawtooth_layout.png

doc/sawtooth_layout.png: build/layout/sawtooth.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# The configurations run side by side. pwm_mod.toml, the longest, keeps full priority and every core,
# and the others run beside it at a lower priority on fewer cores, so that none waits for another's
# tail. Their reports are printed once all have ended, each with its wall and CPU time.
SIDE_CONFIGS := $(filter-out signoff/pwm_mod.toml,$(CONFIGS))
SIDE_JOBS ?= 4
TIMED = TIMEFORMAT="$$name: %0R s wall, %0U s user"; time

check: setup netlist layout
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		name=$$name bash -c '$(TIMED) nice -n 10 signoff run -j $(SIDE_JOBS) "$$0"' $$config \
			> build/check/$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	name=pwm_mod bash -c '$(TIMED) signoff run signoff/pwm_mod.toml' || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

sim: setup netlist layout
	signoff sim signoff/pwm_mod.toml $(BENCH) --corner $(CORNER)

# Records too long for CI. A missed row does not stop the record, which lists misses too.
SAMPLES ?= 100
RIPPLE_SAMPLES ?= 20
JOBS ?= 6
RUN = $(shell git describe --always --dirty)
CROSSING_BENCHES := macro retrace ea_loop bias_loop ripple duty chatter uvlo
# signoff sim draws samples at the first corner only unless the corners are named
CROSSINGS := ss_cold_low,ff_hot_high,ss_hot_high
# every bench runs at every crossing, since a row that names its corners runs only there
ALL_CROSSINGS := $(CROSSINGS),fs_cold_low,fs_hot_high,sf_cold_low,sf_hot_high

mismatch: setup netlist layout
	-signoff sim signoff/pwm_mod.toml macro --corner tt,ss_cold,ff_hot --samples $(SAMPLES) -j $(JOBS) \
		--out build/mismatch/corners > build/mismatch_corners.log 2>&1
	-signoff sim signoff/crossing.toml macro --corner $(CROSSINGS) --samples $(SAMPLES) -j $(JOBS) \
		--out build/mismatch/crossings > build/mismatch_crossings.log 2>&1
	-signoff sim signoff/pwm_mod.toml ripple --corner tt,ss_cold,ff_hot --samples $(RIPPLE_SAMPLES) -j $(JOBS) \
		--out build/mismatch/ripple > build/mismatch_ripple.log 2>&1
	-signoff sim signoff/crossing.toml ripple --corner sf_cold_low --samples $(RIPPLE_SAMPLES) -j $(JOBS) \
		--out build/mismatch/ripple_crossing > build/mismatch_ripple_crossing.log 2>&1
	python3 -m measure.records mismatch \
		"\`make mismatch\` with $(SAMPLES) samples of the macro and $(RIPPLE_SAMPLES) of the ripple bench at $(RUN)" \
		build/mismatch/corners build/mismatch/crossings build/mismatch/ripple build/mismatch/ripple_crossing \
		> build/mismatch.rst && mv build/mismatch.rst doc/

crossings: setup netlist layout
	-signoff sim signoff/crossing.toml $(CROSSING_BENCHES) --corner $(ALL_CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/crossings > build/crossings.log 2>&1
	python3 -m measure.records crossings "\`make crossings\` at $(RUN)" build/crossings \
		$(CROSSING_BENCHES) > build/crossings.rst && mv build/crossings.rst doc/

# the model's parameters at every corner, and its records over the whole control and setting ranges
model: setup netlist layout
	-signoff sim signoff/pwm_mod.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model \
		> build/model.log 2>&1
	python3 -m model.records "\`make model\` at $(RUN)" build/model > build/model.rst && mv build/model.rst doc/

# the datasheet's plots, from the run folders of `make check` and `make model`
plots: setup
	python3 doc/plots.py build/signoff/pwm_mod build/model doc

test: setup
	python3 -m pytest -q tests

clean:
	rm -rf build
