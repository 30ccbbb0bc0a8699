# sisfeed: netlists from the schematics, benches, tests and the sign-off.
#   make setup               scripts/setup, once a machine
#   make netlists            xschem netlists into build/netlists/
#   make layout              sisfeed_in's GDS (Magic) into build/layout/
#   make extracted           its extraction, fingers merged, into build/extracted/
#   make sim BENCH=gain CORNER=tt   one sign-off bench at one corner
#   make block TB=benches/blocks/sisfeed_in_tb.sp CORNER=tt   one block bench
#   make test                the tests
#   make crossings           block benches at the crossings of the ranges (outside CI)
#   make joins               joined records against whole ones, at tt (outside CI)
#   make duty                the offset row at both ends of CLK's duty range (outside CI)
#   make cmrr                common-mode rejection, 10 samples at tt (outside CI)
#   make plots               the datasheet's curves (needs matplotlib)
#   make signoff             every configuration in signoff/
SHELL := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
BENCH ?= gain
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/sisfeed_in.gds
EXTRACTED := build/extracted/sisfeed_in.spice

.PHONY: all setup netlists layout extracted sim block test signoff crossings joins duty cmrr plots clean
all: netlists layout extracted

# stamp outside build/, which make clean removes
SETUP := .make/setup.done
setup: $(SETUP)
$(SETUP): scripts/setup
	scripts/setup
	@mkdir -p $(@D) && touch $@

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and .ends: restored; it may fail and still write a netlist
build/netlists/%.spice: cells/%.sch | $(SETUP)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< > $(@D)/$*.xschem.log 2>&1 || { cat $(@D)/$*.xschem.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# the kit's rhigh layers that Magic leaves out are added (layout/rhigh_marks.py)
layout: $(LAYOUT)
$(LAYOUT): layout/sisfeed_in.tcl layout/rhigh_marks.py | $(SETUP)
	@rm -rf $(@D)/magic && mkdir -p $(@D)/magic
	cd $(@D)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sisfeed_in.tcl < /dev/null > ../sisfeed_in.magic.log 2>&1
	@! grep -E '^(Error|.*problems occurred)' $(@D)/sisfeed_in.magic.log || { echo "Magic reported errors: $(@D)/sisfeed_in.magic.log"; exit 1; }
	@test -s $(@D)/magic/sisfeed_in.gds || { echo "Magic wrote no GDS: $(@D)/sisfeed_in.magic.log"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py $(@D)/magic/sisfeed_in.gds $@

# fingers merged, so that records cost what the schematic's do; wiring capacitors kept
extracted: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT) build/netlists/sisfeed_in.spice layout/merge_fingers.py
	signoff extract signoff/sisfeed_in.toml sisfeed_in -D own= --to $(@D)/magic --out $(@D)/log
	python3 layout/merge_fingers.py $(@D)/magic/sisfeed_in.spice $@

sim: netlists layout extracted
	signoff sim signoff/sisfeed.toml $(BENCH) --corner $(CORNER)

block: netlists
	scripts/ngsim $(TB) $(CORNER)

test: $(SETUP) netlists layout extracted
	python3 -m pytest -q tests

crossings: netlists
	scripts/crossings

# runs of 10 chop periods on two grids 5 periods apart
SIMS := build/signoff/sisfeed.sim
P10 := 19.53125u
joins: netlists layout extracted
	signoff sim signoff/sisfeed.toml gain --corner tt
	scripts/joins $(SIMS).gain/spec/gain/tt benches/gain.sp post/gain.py 100u $(P10) 109.765625u $(P10)
	signoff sim signoff/sisfeed.toml startup --corner tt --at tramp=1e-6
	scripts/joins $(SIMS).startup/spec/startup/tt_tramp_1e-06 benches/startup.sp post/startup.py 3u $(P10) 12.765625u $(P10)
	signoff sim signoff/sisfeed.toml overload --corner tt
	scripts/joins $(SIMS).overload/spec/overload/tt benches/overload.sp post/overload.py 100u $(P10) 109.765625u $(P10)

# CLK's duty 50 % +- 0.08 % (doc/design.md); results in doc/duty.md
duty: netlists layout extracted
	signoff sim signoff/sisfeed.toml offset --corner tt --samples 10 --at duty=0.4992,0.5008 --out build/duty

cmrr: netlists layout extracted
	signoff sim signoff/sisfeed.toml cmrr --corner tt --samples 10 --out build/cmrr

plots:
	scripts/plots build/signoff/sisfeed/spec

signoff: $(SETUP) netlists layout extracted
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

clean:
	rm -rf build
