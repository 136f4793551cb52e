# ============================================================================
# Makefile  builds, simulates and signs off beam-wake
# ============================================================================

PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/beam_wake.toml
CONFIGS    := signoff/beam_wake.toml signoff/bw_core.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCHES    := sp noise wake pd supply_order function bias_loop loop_gain seq_sim

export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all netlists spiceinit layout pex plot plots sim crossings two_tone envelope test design flow clean

all: netlists layout pex spiceinit build/seq/bw_seq.vvp

# ---------------------------------------------------------------- netlists
# xschem comments out the top cell's .subckt and .ends, which are restored so
# that the hand-written levels above can instantiate each leaf.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(XSCHEMRC) | build/xschem
	HOME=$${HOME:-/tmp}; mkdir -p $$HOME/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice.raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.spice.raw > $@
	rm -f build/xschem/$*.spice.raw

build/xschem:
	mkdir -p $@

# ---------------------------------------------------------------- layout
# Magic draws bw_core from the Tcl scripts under layout/. The npn13G2 cells
# come from the kit's KLayout PCell, and EXTBlock is added to the rppd
# devices after Magic has written the GDS.
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT    := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

layout: build/layout/bw_core.gds

build/layout/npn.gds: layout/npn.py | build/layout
	$(KLAYOUT) -r layout/npn.py -rd out=$(CURDIR)/$@

build/layout/bw_core.gds: $(wildcard layout/*.tcl) layout/extblock.py build/layout/npn.gds
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bw_core.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS written" >&2; exit 1; }
	$(KLAYOUT) -r layout/extblock.py -rd gds=$(CURDIR)/$@

build/layout:
	mkdir -p $@

# ---------------------------------------------------------------- extraction
# The netlist that the sign-off simulates: Magic's extraction of bw_core
# (signoff extract), with the parallel MOS fingers that Magic writes one by
# one merged into one instance each (layout/merge_fingers.py).
pex: build/pex/bw_core.spice

build/pex/bw_core.spice: build/layout/bw_core.gds layout/merge_fingers.py netlist/bw_core.spice $(NETLISTS)
	$(SIGNOFF) extract signoff/bw_core.toml bw_core -D pex=
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/bw_core.spice $@

plot: doc/bw_core_layout.png

doc/bw_core_layout.png: build/layout/bw_core.gds layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$(CURDIR)/$< \
	    -rd lyp=$(KIT)/libs.tech/klayout/tech/sg13g2.lyp -rd png=$(CURDIR)/$@

# ---------------------------------------------------------------- sequencer
build/seq/bw_seq.vvp: rtl/bw_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ $<

# The stock ORFS flow routes the sequencer into build/flow and times it at
# the slow and fast corners.
flow:
	$(PYTHON) flow/run_flow.py

# ---------------------------------------------------------------- plain ngspice
# Design decks under bench/design run with the kit's start-up file.
spiceinit: build/spice/.spiceinit

build/spice/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	mkdir -p build/spice
	{ echo 'set num_threads=1'; sed -e 's|\$$PDK_ROOT/\$$PDK|$(KIT)|g' $<; } > $@

# The link named $$root stands in for $$ROOT, which only the sign-off tool
# replaces, in the sequencer's co-simulation path.
design: all
	@for deck in bench/design/*.sp; do \
	    name=$$(basename $$deck .sp); mkdir -p build/design/$$name; \
	    ln -sfn $(CURDIR) 'build/design/'$$name'/$$root'; \
	    ( cd build/design/$$name && SPICE_USERINIT_DIR=$(CURDIR)/build/spice \
	      ngspice -b $(CURDIR)/$$deck > run.log 2>&1 ) || exit 1; \
	    grep -E '^[a-z_0-9]+ *= ' build/design/$$name/run.log | sed "s/^/$$name./"; \
	done

# ---------------------------------------------------------------- sign-off
sim: all
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# Every configuration runs, and the target fails if any of them failed.
# ---------------------------------------------------------------- crossings
# Each block's shortest bench, once, at the crossings of the ranges: slow
# and cold or hot at 1.65 V, fast and cold or hot at 1.35 V, and slow
# transistors with best-case passives or fast with worst-case ones at both
# temperatures. A corner+V run is the locked corner with vdd at V. The level
# shifters' bench sweeps vdd and vdd_logic itself.
# The figures are recorded in doc/crossings.md.
CROSS_BENCHES := sp noise loop_gain pd lshift wake
CROSS_CORNERS := ss_cold+1.65 ss_hot+1.65 ff_cold+1.35 ff_hot+1.35 \
                 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSS_RUNS    := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(bench)@$(corner).log))

crossings: $(CROSS_RUNS)
	$(PYTHON) bench/crossings_report.py build/crossings doc/crossings.md

build/crossings/%.log: all
	mkdir -p build/crossings
	bench=$$(echo '$*' | cut -d@ -f1); spot=$$(echo '$*' | cut -d@ -f2); \
	corner=$${spot%%+*}; supply=$$(echo "$$spot" | sed -n 's/^[^+]*+//p'); \
	$(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 $${supply:+--at vdd=$$supply} \
	    --out build/crossings/run.$* > $@.part 2>&1 \
	    || { tail -20 $@.part; exit 1; }; mv $@.part $@

# ---------------------------------------------------------------- datasheet plots
# sp and noise at every corner and wake at ss_hot, its slowest corner, each run
# in its own folder under build/plots, drawn into doc/*.png by the script.
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_RUNS    := $(foreach bench,sp noise,$(foreach corner,$(PLOT_CORNERS),build/plots/$(bench)@$(corner).log)) \
                build/plots/wake@ss_hot.log

plots: $(PLOT_RUNS)
	$(PYTHON) doc/plot_datasheet.py build/plots doc

build/plots/%.log: all
	mkdir -p build/plots
	bench=$$(echo '$*' | cut -d@ -f1); corner=$$(echo '$*' | cut -d@ -f2); \
	$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out build/plots/$* > $@.part 2>&1 \
	    || { tail -20 $@.part; exit 1; }; mv $@.part $@

# ---------------------------------------------------------------- long runs
# Transistor runs too long for CI, on the extracted core through
# bench/long.toml. Each corner's log keeps its figures, or its failure, and
# ends with the CPU and wall time of the run. Two corners can run at once
# with make -j2.
LONG_OUT     ?= build/long
LONG_CORNERS ?= tt ss_hot

two_tone: $(foreach corner,$(LONG_CORNERS),$(LONG_OUT)/two_tone@$(corner).log)

envelope: $(foreach corner,$(LONG_CORNERS),$(LONG_OUT)/envelope@$(corner).log) doc/envelope_tt.png

doc/envelope_tt.png: $(LONG_OUT)/envelope@tt.log model/tone_envelope_plot.py
	$(PYTHON) -m model.tone_envelope_plot $(LONG_OUT)/run.envelope@tt/spec/envelope/tt $@

$(LONG_OUT)/%.log: all
	mkdir -p $(LONG_OUT)
	bench=$$(echo '$*' | cut -d@ -f1); corner=$$(echo '$*' | cut -d@ -f2); status=0; \
	/usr/bin/time -o $@.time -f 'cpu_s = %U\nwall_s = %e' \
	    $(SIGNOFF) sim bench/long.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out $(LONG_OUT)/run.$* > $@.part 2>&1 || status=$$?; \
	cat $@.time >> $@.part; rm -f $@.time; \
	if [ $$status -ne 0 ]; then tail -20 $@.part; exit 1; fi; mv $@.part $@

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
