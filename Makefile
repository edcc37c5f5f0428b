# zinjectdramclock build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias pfd cp opamp lfrc vco phbuf div
NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN := vco bias div

.PHONY: all netlists draw bench lock lock-plot noise-plot tuning-plot noise-check logic test dev-header clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit and drop xschem's closing .end, so that
# the file can be included in a larger deck.
build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.raw.spice $< > build/cells/$*.log 2>&1
	@test -s build/cells/$*.raw.spice || { cat build/cells/$*.log; exit 1; }
	sed '/^\.end$$/d' build/cells/$*.raw.spice > $@
	@rm -f build/cells/$*.raw.spice

build/cells:
	mkdir -p $@

# Rewrite the schematics that are drawn by script
draw:
	for cell in $(DRAWN); do $(PYTHON) cells/draw/$$cell.py sch > cells/$$cell.sch; done

# Model header for development decks outside signoff, typical corner
dev-header: build/dev/tt.spice

build/dev/tt.spice: benches/dev_header.py
	@mkdir -p build/dev
	$(PYTHON) benches/dev_header.py tt > $@

# One bench at one corner, e.g. make bench BENCH=phases CORNER=slow SAMPLES=12
BENCH ?= ring
CORNER ?= tt
SAMPLES ?=
JOBS ?= 2
bench: netlists
	signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER) -j $(JOBS) $(if $(SAMPLES),--samples $(SAMPLES))

lock: netlists
	signoff sim signoff/pll.toml lock --corner tt

# The control logic's self-checking bench (Icarus, cocotb)
logic:
	$(PYTHON) tb/run_logic.py

# Redraw the lock plot from the last make lock
lock-plot:
	$(PYTHON) benches/plot_lock.py build/signoff/pll.sim.lock/spec/lock/tt/lock_trace.txt \
	    --run "signoff sim signoff/pll.toml lock --corner tt"

# Phase noise by source at slow, from the last make bench BENCH=model CORNER=slow
noise-plot:
	$(PYTHON) benches/plot_noise.py build/signoff/pll.sim.model/spec/model/slow/phase_noise.txt \
	    --run "signoff sim signoff/pll.toml model --corner slow"

# Tuning curves from the ring bench's run folders at tt, slow and fast
tuning-plot:
	$(PYTHON) benches/plot_tuning.py

# The ring's white phase noise at 1 MHz from its impulse sensitivity against a transient run with
# seeded noise currents at its nodes (outside CI and signoff), e.g. make noise-check CORNER=slow
NOISE_PROCESS = $(if $(filter slow,$(CORNER)),ss,$(if $(filter fast,$(CORNER)),ff,tt))
noise-check: netlists
	@mkdir -p build/dev build/noise_check/$(CORNER)
	$(PYTHON) benches/dev_header.py $(NOISE_PROCESS) > build/dev/$(NOISE_PROCESS).spice
	$(PYTHON) benches/ring_noise.py --header build/dev/$(NOISE_PROCESS).spice --corner $(CORNER) \
	    --dir build/noise_check/$(CORNER) $(if $(SEED),--seed $(SEED)) \
	    $(if $(BAND),--band $(BAND) --vd $(VD))

test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
