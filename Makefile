# ----------------------------------------------------------------------------
# Makefile    Builds, signs off and tests the delay line
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT

MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS      := tl_splitter tl_lossy
NETLISTS   := $(CELLS:%=build/cells/%.spice)
LAYOUTS    := $(CELLS:%=build/layout/%.gds)
TIMEFORMAT := time %R s wall, %U s user, %S s system
export TIMEFORMAT

.PHONY: all netlists layouts signoff unit-tests test clean
.DELETE_ON_ERROR:

all: netlists layouts

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/tl_npn_array.spice: cells/unit_array.tcl cells/units.tcl
	@mkdir -p $(@D)
	tclsh cells/unit_array.tcl > $@

build/cells/%.spice: cells/%.spice build/cells/tl_npn_array.spice
	cat build/cells/tl_npn_array.spice $< > $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(LAYOUTS)

# Magic exits with status 0 after a Tcl error, so the old GDS is removed
# first and an empty or missing result fails the rule.
build/layout/%.gds: layout/%.tcl layout/lib/devices.tcl cells/units.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -q '^Error parsing' build/layout/$*.log || { rm -f $@; tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: all
	@echo "== signoff run"
	@time signoff run signoff/delay_line.toml

# The summary line is repeated after the time so that it stays last.
unit-tests:
	@echo "== unit tests"
	@mkdir -p build
	@status=0; time tclsh tests/all.tcl > build/unit-tests.txt 2>&1 || status=1; \
	head -n -1 build/unit-tests.txt; tail -n 1 build/unit-tests.txt; exit $$status

# The test summary is printed last, after sign-off and the pending list.
test: all
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory unit-tests || status=1; \
	exit $$status

clean:
	rm -rf build
