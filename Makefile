# ============================================================================
# Makefile    Netlists, tests and records of the Ramuf filter
# ============================================================================

PYTHON   ?= python3
AWK      ?= gawk
XSCHEM   ?= xschem
SIGNOFF  ?= signoff

CROSSINGS := ss_high_vdd ff_low_vdd ss_low_rc ff_high_rc

LEAVES := ramuf_ddta_input ramuf_ddta_classab ramuf_ddta_follower ramuf_ddta_vtoi
MAGIC  ?= magic

.PHONY: all netlists layout test bode plots crossings psrr logic flow clean

all: netlists layout

# ----------------------------------------------------------------------------
# DDTA netlist exported from its xschem sheet
# ----------------------------------------------------------------------------
# The leaf symbols carry their hand-written cells as spice_sym_def includes,
# so only the DDTA's own .subckt is kept.
netlists: build/ramuf_ddta.spice build/ramuf_ddta_cells.spice

build/ramuf_ddta.spice: xschem/ramuf_ddta.sch $(wildcard xschem/*.sym) $(wildcard cells/*.cir) xschemrc
	@mkdir -p build/xschem_out $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem_out -N ramuf_ddta.spice $< > build/xschem_out/ramuf_ddta.log 2>&1
	$(AWK) 'BEGIN{IGNORECASE=1} /^\.subckt ramuf_ddta /{keep=1} keep{print} keep && /^\.ends/{exit}' \
	  build/xschem_out/ramuf_ddta.spice > $@
	@grep -qi '^\.ends' $@ || { echo "netlist of ramuf_ddta is incomplete"; exit 1; }

# the DDTA with its leaves, for LVS
build/ramuf_ddta_cells.spice: build/ramuf_ddta.spice $(LEAVES:%=cells/%.cir)
	cat $^ > $@

# ----------------------------------------------------------------------------
# DDTA layout drawn by its Magic script
# ----------------------------------------------------------------------------
layout: build/layout/ramuf_ddta.gds

build/layout/ramuf_bias.gds: build/layout/ramuf_ddta.gds

build/layout/ramuf_ddta.gds: layout/ramuf_ddta.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/ramuf_ddta.tcl > magic.log 2>&1
	@for cell in ramuf_ddta ramuf_bias; do \
	  test -s build/layout/$$cell.gds || { echo "magic wrote no $$cell.gds; see build/layout/magic.log"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The configurations run side by side, each into its own log, so that the
# drawn cells' DRC and LVS fill the cores that the filter's last benches leave.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; echo; \
	  test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

bode: netlists
	$(PYTHON) tools/bode.py

# model THD sweeps, noise density and fo over temperature for the datasheet;
# the last needs a finished `make test`
plots: netlists layout
	$(PYTHON) tools/datasheet_plots.py

# ----------------------------------------------------------------------------
# Trim register: Icarus benches and the ORFS flow into build/
# ----------------------------------------------------------------------------
logic:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run_flow.sh

# ----------------------------------------------------------------------------
# Crossings of process, supply and passives, recorded outside CI
# ----------------------------------------------------------------------------
crossings: netlists layout
	@mkdir -p build && rm -f build/crossings.log
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in function trim; do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner > build/crossings.run.log 2>&1 || status=1; \
	    tee -a build/crossings.log < build/crossings.run.log; \
	  done; \
	done; \
	rm -f build/crossings.run.log; exit $$status

# ----------------------------------------------------------------------------
# Supply rejection at the trimmed code, tt, recorded outside CI
# ----------------------------------------------------------------------------
# No row reads the psrr bench, so `signoff run` never runs it.
psrr: netlists layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/ramuf.toml psrr --corner tt --out build/psrr > build/psrr.log 2>&1; \
	  status=$$?; cat build/psrr.log; exit $$status

clean:
	rm -rf build
