# ============================================================================
# Makefile    Schematics, netlists and tests of the Ramuf filter
# ============================================================================

LEAVES   := ramuf_ddta_input ramuf_ddta_classab ramuf_ddta_follower ramuf_ddta_vtoi ramuf_bias
CELLS    := $(LEAVES) ramuf_ddta
PYTHON   ?= python3
AWK      ?= gawk
XSCHEM   ?= xschem
SIGNOFF  ?= signoff

SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS   := $(CELLS:%=build/%.spice)

.PHONY: all schematics netlists test signoff bode clean
.SECONDARY:

all: netlists

# ----------------------------------------------------------------------------
# Schematics from the cell sources
# ----------------------------------------------------------------------------
schematics: $(SCHEMATICS)

cells/ramuf_ddta_vtoi.cir: tools/gen_vtoi.py
	$(PYTHON) tools/gen_vtoi.py $@

xschem/%.sch: cells/%.cir tools/cir2sch.py
	@mkdir -p xschem
	$(PYTHON) tools/cir2sch.py $<

# the DDTA places the leaf symbols
xschem/ramuf_ddta.sch: $(LEAVES:%=xschem/%.sch)

# ----------------------------------------------------------------------------
# Netlists exported by xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem writes the leaf subcircuits into a parent's netlist too, so only
# the cell's own .subckt is kept
build/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem_out $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem_out -N $*.spice $< > build/xschem_out/$*.log 2>&1
	$(AWK) 'BEGIN{IGNORECASE=1} /^\.subckt $* /{keep=1} keep{print} keep && /^\.ends/{exit}' \
	  build/xschem_out/$*.spice > $@
	@grep -qi '^\.ends' $@ || { echo "netlist of $* is incomplete"; exit 1; }

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

bode: netlists
	$(PYTHON) tools/bode.py

clean:
	rm -rf build
