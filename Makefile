PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := tx_stack rx_stack shunt_stack driver lowbias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test clean
all: netlists seq-synth seq-cosim

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem and starts badly when many run in the same second
build/netlist/%.spice: xschem/%.sch | build/netlist
	mkdir -p $(HOME)/.xschem
	cd build/netlist && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o . ../../$<
	grep -q '^\.subckt $*' $@

build/netlist:
	mkdir -p $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

-include mk/seq.mk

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
# TX mode at 14 dBm at every corner, then the table that signoff leaves.
.PHONY: table
table: netlists
	signoff sim signoff/antsw.toml tx
	cat build/signoff/antsw.sim.tx/spec/table.md
