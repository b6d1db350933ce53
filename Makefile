# dualrange_bandgap

PYTHON ?= python3
SHELL := /bin/bash
CELLS := bandgap_core bandgap_amp bandgap_startup bandgap_trim bandgap_range
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/bandgap_core.gds
STRIPS := build/extracted/bandgap_core_strips.spice

.PHONY: all netlists layout check test signoff model-table pending plots clean crossings

all: netlists layout build/spice/dualrange_bandgap_loop.spice
	@echo "VREF at typical, default code:"
	@signoff sim signoff/bandgap.toml operating --corner tt --samples 0 | grep '^operating'

# netlists from the schematics
netlists: $(NETLISTS)

# xschem needs ~/.xschem, or some runs exit 1 with no netlist. Undo is kept in
# memory because runs started together can fail with undo on disk. xschem exits
# 0 even when a symbol is missing, so the netlist itself is checked.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/$(@D) -N $(@F) $< < /dev/null > $(@D)/$*.log 2>&1 || (tail -20 $(@D)/$*.log && false)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@" && rm -f $@ && false)
	@! grep -q 'IS MISSING' $@ || (echo "a symbol of $* is missing" && rm -f $@ && false)

# core layout, drawn by a Magic script from the sizes in the core netlist
layout: $(LAYOUT) $(STRIPS) build/spice/dualrange_bandgap_strips_loop.spice

build/layout/core_sizes.tcl: build/xschem/bandgap_core.spice tools/layout_sizes.py tools/netlist.py
	$(PYTHON) tools/layout_sizes.py $@

$(LAYOUT): layout/bandgap_core.tcl build/layout/core_sizes.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bandgap_core.tcl $@ < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || (tail -20 build/layout/magic.log && false)
	@grep '^bandgap_core:' build/layout/magic.log

# Magic's extraction, and the project's netlist with the generic strips' capacitance
# signoff's LVS takes a pnp count within 1 % as equal, so the units of each
# emitter net are counted against the schematic after every extraction
build/extracted/bandgap_core.spice: $(LAYOUT) build/xschem/bandgap_core.spice tools/pnp_count.py tools/netlist.py
	signoff extract signoff/bandgap_core.toml bandgap_core
	$(PYTHON) tools/pnp_count.py $@ build/xschem/bandgap_core.spice || (rm -f $@ && false)

$(STRIPS): build/extracted/bandgap_core.spice build/xschem/bandgap_core.spice tools/strip_caps.py
	$(PYTHON) tools/strip_caps.py $< $@

# top level on the project's netlist with a loop probe; the core is renamed,
# because signoff replaces a listed cell's own definition
build/spice/dualrange_bandgap_strips_loop.spice: build/spice/dualrange_bandgap_loop.spice $(STRIPS)
	@mkdir -p $(@D)
	sed -e 's/^\.subckt bandgap_core /.subckt bandgap_core_strips /' -e 's/^\.ends bandgap_core$$/.ends bandgap_core_strips/' $(STRIPS) > $@
	sed -e 's/^\.subckt dualrange_bandgap_loop /.subckt dualrange_bandgap_strips_loop /' \
	    -e 's/ bandgap_core$$/ bandgap_core_strips/' $< >> $@
	@grep -q 'bandgap_core_strips$$' $@ || (echo "renamed core not instantiated" && rm -f $@ && false)

# top level with a probe at the amplifier output, for the loop bench
build/spice/dualrange_bandgap_loop.spice: spice/dualrange_bandgap.spice
	@mkdir -p $(@D)
	sed -e 's/^\.subckt dualrange_bandgap /.subckt dualrange_bandgap_loop /' \
	    -e 's/^\(xamp vdd vss tap_b tap_a\) gate bias/\1 amp_out bias/' \
	    -e 's/^\.ends/vprobe gate amp_out dc 0 ac {inject_v}\niprobe 0 gate dc 0 ac {inject_i}\n.ends/' $< > $@
	@grep -q amp_out $@ || (echo "loop probe not inserted" && rm -f $@ && false)

check: test signoff model-table pending

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout build/spice/dualrange_bandgap_loop.spice
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    TIMEFORMAT="== $$name took %0R s, %0U s user and %0S s system CPU"; \
	    time { signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; }; \
	done; exit $$status

# the model's predictions beside the transistors' figures of the same run
model-table:
	$(PYTHON) tools/model_table.py build/signoff/bandgap --markdown build/model_table.md

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# datasheet curves from a sign-off run (the last full one by default), and the layout
PLOT_RUN ?= build/signoff/bandgap
plots: $(LAYOUT)
	$(PYTHON) tools/plot_datasheet.py $(PLOT_RUN)
	$(PYTHON) tools/plot_layout.py $(LAYOUT) doc/layout.png --width 600

# shortest case of every bench at the crossings, and the untrimmed drift at
# codes 0 and 31 at ss_cold, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_res_low,ff_res_high
crossings: netlists build/spice/dualrange_bandgap_loop.spice
	signoff sim signoff/outside_ci/crossings.toml operating supply psrr loop startup noise trim drift \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings -j 2 | grep '^row'
	signoff sim signoff/outside_ci/crossings.toml drift_code0 drift_code31 \
	    --corner ss_cold --samples 0 --out build/crossings -j 2 | grep '^row'
