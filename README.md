# picotau

picotau sizes class-AB log-domain translinear all-pass filters and builds
them on IHP SG13G2. The first product is a 110 us audio delay line for
hearing-aid front ends, at 1.8 V and below 1.5 uA. This release holds the
sizing tool (tool/picotau.tcl), which derives the all-pass section, its
currents, capacitors, unit counts, area and dynamic range from a delay and
a current budget and fills the templates, and the translinear leaf cells
it fills, the current splitter (tl_splitter), the lossy integrator
(tl_lossy) and the lossless integrator (tl_lossless), from SPICE through
Magic layout, extraction and their unit testbenches, with the project's
own checks and the faults that guard them. The all-pass core
(allpass_core, with two ap_half halves) is built as a netlist with ideal
bias, a 6-bit gain trim and a 5-bit flat trim, and its ac_core bench
(which finds the gain code first, then the flat code), its latch_core
bench and its dr_core bench (A-weighted noise and the input at 7 % THD,
with the spec script spec/figures.py as its post script, and one run at
the top flat code) run at every corner on the schematic, with 40 mismatch
samples of ac_core, and its ladder_core bench measures the step of every
trim bit at tt. The PTAT reference (ptat_bias, with its start-up latch, 4-bit
trimmed rppd resistor and bias mirrors) is built as a netlist from the
tool, and its ptat bench (trim emulation, mirror ratios, drift) and
ptat_startup bench (10 us and 10 ms supply ramps) run at every corner on
the schematic, and its ptat_ladder bench measures I_0 at every trim code
at tt. The layouts of the core and the reference
and the delay_line top are not built yet.

## 1 Set-up and use

Two commands set up and run everything on a fresh machine, from the
repository root.

    .ci/run      # installs what is missing, builds every netlist and layout, signs off and runs the tests
    make test    # builds, runs signoff run on what it built and the own checks, prints signoff/pending and runs the tests

`make` alone sizes the 110 us line with `tclsh tool/picotau.tcl emit
--delay 110u --budget 1.5u --out build/delay_line` and builds the netlists
and layouts into build/, and `make signoff` builds and signs off.
`tclsh tool/picotau.tcl size --delay 110u --budget 1.5u` prints the plan
and its predicted curve. `make check-tool` compares the tool's predicted
delay and magnitude with ngspice .ac of the emitted behavioural all-pass
and of the transistor core with ideal bias at tt, and with equation (2). `make check-guard` reads every written GDS and fails
unless each npn13G2 unit array lies inside a closed p+ guard ring tied to
vss. `make crossings` runs the cell testbenches once at
the crossings of doc/crossings.rst, outside CI. The test command ends with
a line "N passed, N failed", after a line that counts the listed misses,
cases of known weaknesses that fail today and run only under `make
misses`.

## 2 Tools

The project needs the tools below. .ci/run installs the Debian packages
and the Python packages that are missing and stops with a message naming
any other tool that is absent.

| Tool | Use | Source |
|---|---|---|
| signoff | sign-off: DRC and LVS with the kit's decks, extraction, testbenches at the locked corners | installed on the machine |
| IHP SG13G2 PDK | models, device cells, Magic and KLayout set-up | `$PDK_ROOT/ihp-sg13g2` |
| Magic | layout scripts in Tcl | on PATH |
| ngspice | testbenches | on PATH |
| KLayout, Netgen | used by signoff | on PATH |
| tclsh 8.6, tcllib | sizing tool, deck runner, own checks, tests | Debian packages tcl and tcllib |
| python3, numpy, scipy | spec script of the dr_core bench | Debian package python3; numpy and scipy from PyPI, or python3-numpy and python3-scipy |
| make, patch, rsync | build and faults | Debian packages |

Only a run of `signoff run signoff/delay_line.toml` whose last line reads
SIGNOFF PASS is signed off. Until every part of the specification is built,
the run ends in SIGNOFF OPEN and every open item has a row in
signoff/pending with its reason.

## 3 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| tool/ | sizing tool package, its front end and make check-tool's comparison |
| spec/ | spec script of the dr_core bench (THD, A-weighted noise, dynamic range) |
| templates/ | cell netlist, bench, layout-parameter and check templates filled by the tool |
| benches/ | cell testbenches and the deck runner used while designing |
| layout/ | Magic Tcl layout scripts and their device library |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | tool, cell, all-pass, mismatch and bias data sheets, design review, crossings, CI times |
| tests/ | tcltest files, tests/cases (own inputs), tests/fixtures, tests/faults |
| build/ | everything generated, never committed |
