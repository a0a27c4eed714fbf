# ----------------------------------------------------------------------------
# Makefile    Builds, signs off and tests the delay line
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT

MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS      := tl_splitter tl_lossy tl_lossless
CORE_CELLS := tl_splitter tl_lossy_right tl_lossless tl_lossless_left ap_half allpass_core ptat_bias
TIMEFORMAT := time %R s wall, %U s user, %S s system
export TIMEFORMAT

# product plan
DELAY      := 110u
BUDGET     := 1.5u
PLAN       := --delay $(DELAY) --budget $(BUDGET)
EMIT       := build/delay_line
TOOL       := tool/picotau.tcl tool/pkgIndex.tcl $(wildcard tool/picotau/*.tcl)
TEMPLATES  := $(wildcard templates/*/*)

NETLISTS   := $(sort $(CELLS:%=$(EMIT)/cells/%.spice) $(CORE_CELLS:%=$(EMIT)/cells/%.spice))
LAYOUTS    := $(CELLS:%=build/layout/%.gds)

.PHONY: all emit netlists layouts check-tool check-guard signoff unit-tests misses test crossings study clean
.DELETE_ON_ERROR:

all: netlists layouts

# ----------------------------------------------------------------------------
# Netlists and layout parameters from the sizing tool
# ----------------------------------------------------------------------------

emit: $(EMIT)/files.txt

$(EMIT)/files.txt: $(TOOL) $(TEMPLATES)
	@mkdir -p $(@D)
	tclsh tool/picotau.tcl emit $(PLAN) --out $(EMIT) > $@

netlists: $(EMIT)/files.txt
	@for file in $(NETLISTS); do test -s $$file || { echo "emit wrote no $$file"; exit 1; }; done

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(LAYOUTS)

# Magic exits with status 0 after a Tcl error, so the old GDS is removed
# first and an empty or missing result fails the rule.
build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl) $(EMIT)/files.txt
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -q '^Error parsing' build/layout/$*.log || { rm -f $@; tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# The check sizes and emits into its own folder, so that it always judges
# the tool as it stands, also in a patched copy with an old build/.
check-tool:
	@echo "== check-tool"
	@rm -rf build/check_tool && mkdir -p build/check_tool
	@tclsh tool/picotau.tcl size $(PLAN) > build/check_tool/size.txt \
	    || { echo "check-tool: FAIL: the tool refused the plan"; exit 1; }
	@tclsh tool/picotau.tcl emit $(PLAN) --out build/check_tool/emit > build/check_tool/files.txt \
	    || { echo "check-tool: FAIL: the tool could not emit the plan"; exit 1; }
	@cd build/check_tool && ngspice -b emit/check/allpass_ideal.sp > ngspice.log 2>&1 \
	    || { tail -20 ngspice.log; echo "check-tool: FAIL: ngspice stopped"; exit 1; }
	@! grep -i '^error' build/check_tool/ngspice.log || { echo "check-tool: FAIL: ngspice reported an error"; exit 1; }
	@echo "check-tool: behavioural all-pass"
	@tclsh tool/check_tool.tcl --delay $(DELAY) --prediction build/check_tool/size.txt \
	    --ac build/check_tool/ac.txt
	@echo "check-tool: transistor core with ideal bias, tt"
	@tclsh benches/run.tcl build/check_tool/emit/benches/ac_core.sp --folder build/check_tool/core \
	    $(CORE_CELLS:%=--include build/check_tool/emit/cells/%.spice) > build/check_tool/core.txt \
	    || { echo "check-tool: FAIL: the core's ac run stopped"; exit 1; }
	@tclsh tool/check_tool.tcl --delay $(DELAY) --prediction build/check_tool/size.txt \
	    --ac build/check_tool/core/ac_core.txt

check-guard: layouts
	@echo "== check-guard"
	@tclsh layout/check_guard.tcl $(LAYOUTS)

signoff: all
	@echo "== signoff run"
	@time signoff run signoff/delay_line.toml

# The summary line is repeated after the time so that it stays last.
# The ptat stand-in cases take about half the time, so they run in a
# process of their own beside the other files.
unit-tests:
	@echo "== unit tests"
	@mkdir -p build
	@status=0; time { \
	    tclsh tests/all.tcl -file ptat.test > build/unit-tests-ptat.txt 2>&1 & ptat=$$!; \
	    tclsh tests/all.tcl -notfile ptat.test > build/unit-tests.txt 2>&1 || status=1; \
	    wait $$ptat || status=1; }; \
	head -n -1 build/unit-tests.txt; head -n -1 build/unit-tests-ptat.txt; \
	tail -q -n 1 build/unit-tests.txt build/unit-tests-ptat.txt | awk \
	    '/^[0-9]+ passed, [0-9]+ failed$$/ {passed += $$1; failed += $$3; lines++} \
	     END {if (lines != 2) {print "unit tests: a process ended without its totals"; exit 1} \
	          print passed " passed, " failed " failed"}' || status=1; \
	exit $$status

# cases of known weaknesses, which fail until they are mended
misses:
	PICOTAU_MISSES=1 tclsh tests/all.tcl

# The test summary is printed last, after sign-off and the pending list.
test: all
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory check-tool || status=1; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory unit-tests || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings, run once outside CI
# ----------------------------------------------------------------------------

# name   MOS  hbt  res  cap  temperature  supply
CROSSINGS := \
    slow_cold_1v5       ss  wcs  wcs  wcs  -20  1.5   \
    slow_hot            ss  wcs  wcs  wcs   85  1.62  \
    fast_cold_2v0       ff  bcs  bcs  bcs  -20  2.0   \
    fast_hot_1v5        ff  bcs  bcs  bcs   85  1.5   \
    fast_hot_2v0        ff  bcs  bcs  bcs   85  2.0   \
    mos_sf              sf  typ  typ  typ   27  1.8   \
    mos_fs              fs  typ  typ  typ   27  1.8   \
    slow_mos_fast_rest  ss  bcs  bcs  bcs   85  1.5   \
    fast_mos_slow_rest  ff  wcs  wcs  wcs  -20  1.5   \
    typical_cold_1v5    tt  typ  typ  typ  -20  1.5   \
    typical_hot_2v0     tt  typ  typ  typ   85  2.0

crossings: all
	signoff extract signoff/delay_line.toml $(CELLS)
	@set -- $(CROSSINGS); status=0; \
	while [ $$# -gt 0 ]; do \
	    for cell in $(CELLS); do \
	        echo "== $$1 $$cell"; \
	        tclsh benches/run.tcl benches/$$cell.sp --include build/extracted/$$cell.spice \
	            --folder build/crossings/$$1/$$cell --process $$2 --hbt $$3 --res $$4 \
	            --cap $$5 --temp $$6 --vdd $$7 || status=1; \
	    done; \
	    shift 7; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Unit-count study, run once outside CI
# ----------------------------------------------------------------------------

# left units at the product's 26 right units, and right units at its 80
# left units, with the gain trim
STUDY_RUNS := $(sort $(foreach left,48 80 128,l$(left)_r26) $(foreach right,14 26 52,l80_r$(right)))

# Each run takes every core, so the runs go one after another. A run that
# fails leaves its folder without summary.txt, and the table names it. The
# table and its fits, or why they are missing, go to build/study/table.txt.
study:
	@status=0; \
	for run in $(STUDY_RUNS); do \
	    left=$${run%_r*}; \
	    echo "== study $$run"; \
	    tclsh tool/study.tcl run --left $${left#l} --right $${run#*_r} || status=1; \
	done; \
	echo "== study table"; \
	mkdir -p build/study; \
	tclsh tool/study.tcl table $(STUDY_RUNS:%=build/study/%) > build/study/table.txt 2>&1 || status=1; \
	cat build/study/table.txt; \
	exit $$status

clean:
	rm -rf build
