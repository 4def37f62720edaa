# ============================================================================
# Makefile   Vouscan build, benches and sign-off
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST    := build/netlist
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

.PHONY: netlists
netlists: $(CELLS:%=$(NETLIST)/%.spice)

# xschem needs a ~/.xschem even in batch mode, and an in-memory undo buffer
# when several netlists start in the same second.
$(NETLIST)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

LAYOUTS := latch preamp

# Magic scripts draw each cell into build/, and sign-off only reads them.
# Magic exits cleanly after a script error, so the saved cell is checked.
.PHONY: layout
layout:
	@mkdir -p build
	@for cell in $(LAYOUTS); do \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/$$cell.tcl > build/$$cell.log 2>&1 < /dev/null; \
	  test -f build/$$cell.mag || { tail -n 20 build/$$cell.log; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

RTL := rtl/sequencer.sv

.PHONY: rtl logic
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL) rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/sequencer_tb.vvp: $(RTL) tests/rtl/sequencer_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The sequencer's self-checking bench; prints failures and unknown outputs
logic: build/rtl/sequencer_tb.vvp
	vvp -n $<

# ----------------------------------------------------------------------------
# Lock, benches and sign-off
# ----------------------------------------------------------------------------

.PHONY: lock all column test signoff ci
lock:
	rsync -rl --exclude pending ../shared/lock/ .

all: netlists rtl layout

# Main job: the whole column at typical, printing each decision
column: all
	signoff sim signoff/vouscan.toml column --corner tt

test: build/rtl/sequencer_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/rtl/sequencer_tb.vvp

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

ci: test signoff

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------

# Shortest bench of each block, and the supply bench, at the crossings of the
# process, supply and temperature ranges; the results are recorded in
# doc/crossings.md.
CROSSINGS        := ss_hot ff_cold ff_hot_low tt_high_rc tt_low_rc
CROSSING_BENCHES := pixel_loop autozero startup supply

.PHONY: crossings
crossings: all
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$${bench}_$$corner -j 1 | grep "^row $$bench"; \
	done; done

# Live fraction of the frame from hit arrival times at the sign-off corners;
# the results are recorded in the datasheet.
.PHONY: arrival
arrival: all
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim sweeps/arrival.toml arrival --corner $$corner \
	    --out build/arrival/$$corner -j 1 | grep "^arrival"; \
	done

# Preamplifier operating point on the schematic at the sign-off corners; the
# results are recorded in the discriminator's datasheet.
.PHONY: operating-points
operating-points: all
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim sweeps/operating_point.toml preamp_op --corner $$corner \
	    --out build/operating_point/$$corner -j 1 | grep "^preamp_op"; \
	done

# Common array threshold from the worst corner, and the datasheet's model
# plots, from the model runs that the last sign-off run left in build/.
.PHONY: model-array plots
model-array:
	$(PYTHON) benches/model_array.py build/signoff/vouscan

plots:
	$(PYTHON) doc/plots/make_plots.py --signoff build/signoff/vouscan

# Convergence of the started pixel's load gate and filter node at 0 C and
# 70 C; the results are recorded in doc/notes/pixel-slow-convergence.md.
SLOW_CORNERS := slow_cold slow_hot

.PHONY: slow-convergence
slow-convergence: all
	@for corner in $(SLOW_CORNERS); do \
	  signoff sim sweeps/slow_convergence.toml slow_convergence --corner $$corner \
	    --out build/slow_convergence/$$corner -j 1 | grep "^slow_convergence"; \
	  grep -E "^(last latch|load_gate_us|filter_us)" \
	    build/slow_convergence/$$corner/spec/slow_convergence/$$corner/run.log; \
	done
