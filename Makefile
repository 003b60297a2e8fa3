PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := tx_stack rx_stack shunt_stack driver lowbias line_filters
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists layout merged macro-png test clean
all: netlists layout merged seq-routed seq-cosim macro

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem and starts badly when many run in the same second
build/netlist/%.spice: xschem/%.sch | build/netlist
	mkdir -p $(HOME)/.xschem
	cd build/netlist && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o . ../../$<
	grep -q '^\.subckt $*' $@

build/netlist:
	mkdir -p $@

# LAYOUT
# One Magic run for each stack; see layout/stacks.tcl for why.
STACKS := tx_stack rx_stack shunt_stack
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := driver lowbias line_filters
layout: $(STACKS:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.gds)

# Magic loads a cell from disk before drawing it, so a stale unit of an earlier
# build would stay under the new geometry. Each run starts without them.
build/layout/%.gds: layout/stacks.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_*.mag
	STACK=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/stacks.tcl > build/layout/$*.log 2>&1
	test -s $@

# The driver and the low bias each in a Magic run of its own too, so no kit
# cell is written into a second GDS (doc/failures.md)
$(DRAWN:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1
	test -s $@

# Simulated stack netlists: Magic's extraction with its parallel fingers merged
merged: $(STACKS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# DATASHEET PLOTS
# From a make check's run folder and the committed sweep records
RUN ?= build/signoff/antsw
.PHONY: plots
plots:
	test -x build/venv/bin/python || $(PYTHON) -m venv build/venv
	build/venv/bin/python -m pip install -q matplotlib numpy
	build/venv/bin/python doc/plots.py --run $(RUN)

macro-png: build/layout/antsw_macro.gds
	$(PYTHON_EXE) layout/macro_png.py $< doc/macro.png

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

-include mk/seq.mk

# HARD MACRO
# The stacks, drivers and low bias as drawn and the sequencer's routed layout
# from the stock flow, which the seq-routed rule runs
.PHONY: macro
macro: build/layout/antsw_macro.gds build/macro/antsw_macro.spice

build/layout/antsw_macro.gds build/layout/antsw_macro.lef &: layout/macro.tcl layout/draw.tcl \
    $(STACKS:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.gds) $(SEQ_BUILD)/antsw_seq_routed.spice
	rm -f build/layout/antsw_macro.mag
	SEQUENCER_GDS=$(CURDIR)/$(SEQ_FLOW)/6_final.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/macro.tcl > build/layout/antsw_macro.log 2>&1
	test -s build/layout/antsw_macro.gds
	test -s build/layout/antsw_macro.lef

# RF strap capacitance for spice/antsw.spice: Magic's flat extraction of the
# macro against the stacks' own
.PHONY: strap-caps
strap-caps: build/layout/antsw_macro.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strap_caps.tcl > build/layout/strap_caps.log 2>&1
	$(PYTHON) layout/strap_caps.py build/layout/straps

# LVS netlist: the top assembly without its well diodes and lumped wiring
build/macro/antsw_macro.spice: spice/antsw.spice $(SEQ_BUILD)/antsw_seq_routed.spice $(NETLISTS) layout/macro_netlist.py
	mkdir -p build/macro
	$(PYTHON) layout/macro_netlist.py spice/antsw.spice $(SEQ_BUILD)/antsw_seq_routed.spice $@ $(NETLISTS)

# CHECK
# Build from source, run the unit tests, then every sign-off configuration.
# signoff exits non-zero on SIGNOFF FAIL or ERROR; pending rows are printed.
.PHONY: check signoff
check: all test signoff

signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending || true; \
	exit $$status

# MAIN BENCH
# TX mode at 14 dBm at every corner, then the table that signoff leaves. The
# configuration simulates every drawn leaf from its layout. signoff sim exits
# non-zero when any row of the bench misses, open rows too (driver_junctions),
# so the table is printed either way and says what missed; a run that writes
# no table stops here. The verdict is signoff run's (make check).
.PHONY: table
table: netlists layout merged
	signoff sim signoff/antsw.toml tx || echo "table: a row of the tx bench missed; see the table"
	cat build/signoff/antsw.sim.tx/spec/table.md

# SEQUENCER FLOW
# The stock OpenROAD flow on the sequencer, in build/flow, with its figures
.PHONY: flow
flow:
	bash flow/run_flow.sh

# CONVERGENCE
# tx at tt beside its reruns with half the step, reltol 1e-4 and a later window
.PHONY: convergence idle-convergence
convergence: netlists layout merged seq-cosim
	$(PYTHON) benches/convergence.py --corner tt

# The chip bench's wake burst with half the step, reltol 1e-4 and twice the length
.PHONY: chip-convergence
chip-convergence: netlists layout merged seq-cosim
	$(PYTHON) benches/convergence.py --bench chip --corner tt --jobs 4

# The stress benches at their least margins: VSWR 3 at slow and 1.62 V, VSWR 10
# at slow and 1.98 V (gate) and at fast and 1.62 V (junctions), all at 0 degrees
.PHONY: stress-convergence
stress-convergence: netlists layout merged
	$(PYTHON) benches/convergence.py --bench stress --corner slow --at vdd=1.62 --jobs 4
	$(PYTHON) benches/convergence.py --bench stress10 --corner slow --at vdd=1.98 --at phase=0 --jobs 4
	$(PYTHON) benches/convergence.py --bench stress10 --corner fast --at vdd=1.62 --at phase=0 --jobs 4

# The idle current in TX with reltol 1e-4 and with gear integration
idle-convergence: netlists layout merged seq-routed
	$(PYTHON) benches/convergence.py --bench idle --corner tt --at mode=3

# MODEL
# Load-pull on the model at tt and slow, with stress10 beside it at VSWR 10,
# recorded in doc/load_pull.md. The sequencer bench's model takes its
# parameters from the tt model bench run.
.PHONY: load-pull model-params
load-pull: netlists layout merged
	$(PYTHON) benches/load_pull.py --corners tt slow

model-params: netlists layout merged
	signoff sim signoff/antsw.toml model --corner tt
	sed '1a // Copied by make model-params from the run signoff sim signoff/antsw.toml model --corner tt' \
	  build/signoff/antsw.sim.model/spec/model/tt/antsw_model_params.svh > rtl/antsw_model_tt.svh

# POWER SWEEP
# tx at tt and slow from 14 dBm delivered up to the power limit, recorded in doc/power_sweep.md
.PHONY: power-sweep
power-sweep: netlists layout merged seq-cosim
	$(PYTHON) benches/power_sweep.py --corners tt,slow
