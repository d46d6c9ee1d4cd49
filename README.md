# avert-dnl

avert-dnl sizes, draws and checks fine-coarse current-steering trim DACs on the SKY130 open PDK. Its tool, `avert`, is a Tcl program that runs under tclsh and drives ngspice, xschem and Magic. The first block is trim8, an 8-bit trim DAC at 1.8 V built from 38 unit current cells (source, cascode and two steering switches) in a ring of dummies, a ladder of unit res_xhigh_po resistors, a bias block and a thermometer decoder of sky130_fd_sc_hd cells (doc/schematic.rst).

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, and ngspice, xschem, Magic, Netgen, KLayout and `signoff` on the path. On a fresh Debian machine that has these, two commands set it up, the first as root:

    apt-get install -y tcl tcllib make patch rsync gnuplot-nox time
    export PDK_ROOT=/opt/pdk

`avert` is not installed anywhere. You run it as `./avert` from the project's root folder, where every default path of its options starts.

## Main job and tests

    make signoff CONFIG=trim8
    make test

`make signoff CONFIG=trim8` builds the netlists and GDS from the emitted views, makes the copies that signoff compares with the committed files (the views emitted again into build/emit, the devices characterised again into build/data and trim8 sized again into build/cfg), and runs `signoff run signoff/trim8.toml`, the project's sign-off. On this machine (8 cores) it took 5 min 24 s of wall time and 34 CPU minutes on a clean clone of commit 0963830 with an empty HOME, and ended SIGNOFF OPEN. `signoff` is a tool that the project uses as it is installed. Only its last line SIGNOFF PASS means that a block is signed off. While signoff/pending holds rows, as it does today, the run ends SIGNOFF OPEN, which means that every failure is an open item of that list. `make test` runs the unit tests and prints each test file's results, the listed misses of tests/misses among them. It took 345 s of wall time and 6.4 CPU minutes in the CI run of commit bbc4e6d on this machine.

`make gds` draws the layout of every script in magic/trim8 with Magic into build/mag and build/gds. A parent's script names the cells it places in one `set subcells` line, so make builds the sub-cells first and rebuilds a cell's layout whenever any cell under it changes. A change to lib/avert/draw.tcl or lib/avert/magic_build.tcl rebuilds every layout. A subcells line that names a cell without a script, or a loop of placements, stops make with a message that names the cells.

To run one file or some of its tests, you give the runner tcltest's own options -file, -notfile, -match and -skip, each a list of glob patterns, as in `tclsh tests/all.tcl -file settling.test -match 'settling-2.*'` or `make test TESTFLAGS="-file settling.test -match 'settling-2.*'"`. Tests that -match or -skip leave out are reported as not selected, while a test skipped by a constraint still fails the run, and so does a selection that runs no test.

`bash .ci/run` does all of it on a clean clone, one step at a time with the time of each: it installs the Debian packages above, gives xschem a $HOME/.xschem folder, runs `make test` and `make plots`, builds every view from source, runs `make check-guard` and `make coupling` on the built array, characterises the devices again (`make data-check`), sizes trim8 again (`make size-check`), runs `signoff run signoff/trim8.toml` whole and prints signoff/pending.

## Example session

Each command below is small enough to finish in seconds, and each writes under build/ only. The output is cut where `...` stands.

```
$ ./avert help
usage: avert COMMAND ?option value ...?

Run avert from the project's root folder as ./avert. Commands:
  characterise  measure a kit device into gm/ID, mismatch and fit tables
  size          size a DAC from the tables and write its configuration
  emit          write the schematics and layouts of a configuration
...
$ ./avert characterise -device res_xhigh_po -W {0.69 1.41} -L {10 40} -mc 20 -seed 9 -corners tt
avert characterise: res_xhigh_po at tt, 5 decks on 8 workers in build/characterise/res_xhigh_po
avert characterise: [1/5] res_xhigh_po tt resistance: 0.16 s cpu, 18 MB
...
avert characterise: wrote build/data/sky130/res_xhigh_po/resistance_tt.txt
avert characterise: wrote build/data/sky130/res_xhigh_po/mismatch_tt.txt
avert characterise: wrote build/data/sky130/res_xhigh_po/fit_tt.txt
$ ./avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -corners tt -samples 2 -draws 1000 -pairs 10 -out build/cfg/trim8.tcl
avert size: trim8: 8 bits (3 fine, 5 coarse), 38 units of 2e-08 A, span 0.6 V, LSB 2.3529 mV, R1 117.65 kOhm
...
avert size: done in 3.7 s wall, ngspice CPU 0.5 s in the confirmation decks
avert size: wrote build/cfg/trim8.tcl
$ ./avert emit -config build/cfg/trim8.tcl -xschem build/views/xschem -magic build/views/magic
avert emit: build/cfg/trim8.tcl (block trim8)
avert emit: wrote build/views/xschem/trim8_res.sch
...
avert emit: wrote build/views/magic/trim8_unit.tcl
avert emit: wrote build/views/magic/trim8_res.tcl
...
$ make plots
tclsh lib/avert/plots.tcl data/sky130 build/plots
plots: wrote build/plots/gmid_nfet_01v8_tt.svg (15 curves)
...
```

The times below are of one run of the session on this machine, in a clean clone of commit bbc4e6d.

| Command | Wall time | Writes |
|---|---|---|
| `./avert help` | 0.1 s | nothing |
| `./avert characterise ...` | 0.4 s | tables in build/data/sky130/DEVICE (the default -out), run folders in build/characterise/DEVICE |
| `./avert size ...` | 4.3 s | the configuration given by -out, run folders in build/size |
| `./avert emit ...` | 0.1 s | the folders given by -xschem and -magic |
| `make plots` | 0.7 s | SVG plots of the committed tables in build/plots |

The real jobs take longer. `make data` characterises the three devices at four corners with the project's lists, and `make size` sizes trim8 with 50000 draws and 1000 pairs a corner. Both rewrite committed files (data/sky130 and cfg/trim8.tcl). Their copies into build/ took 22 s (`make data-check`) and 121 s (`make size-check`) of wall time on 8 cores in the CI run of commit bbc4e6d. `avert characterise` refuses to overwrite a table that another command line wrote, unless you give -force. `tests/readme.test` runs the session above exactly as written here.

## Commands

| Command | What it does | State |
|---|---|---|
| `./avert characterise -device nfet_01v8 -L {1 2 4 8} -mc 40 -seed 7` | writes gm/ID, mismatch and Pelgrom fit tables under build/data/sky130/ (doc/characterise.rst) | built |
| `./avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -out cfg/trim8.tcl` | sizes the unit source and unit resistor for the carry budget and the block yield, confirms them by Monte Carlo, sizes the bias block (doc/bias.rst), estimates the noise and writes the configuration (doc/size.rst); with `-noise 100u` it also looks for the least-area change that meets a noise limit (doc/noise.rst) | built |
| `./avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8` | writes the xschem schematic and symbol of every trim8 cell, the Magic Tcl layouts of trim8_unit, trim8_dummy, trim8_res and trim8_array, and the array's track table magic/trim8/trim8_array.tracks (doc/layout.rst) | schematics built, layouts of the unit, the dummy, the resistor and the array built, other layouts open |
| `make check-guard` | checks that one VSS-labelled p+ tap ring encloses every transistor of the built array with no gap (doc/layout.rst, Guard ring) | built |
| `make coupling` | extracts the array and reports the charge that the decoder lines switching at the mid-code carry put on OUT, FINE and VB, against the 2 fF budget on OUT (doc/layout.rst) | built |
| `make signoff CONFIG=trim8` | builds netlists and GDS from the emitted views and runs the sign-off, with the unit, bias, linearity, settling and noise benches (doc/linearity.rst, doc/settling.rst, doc/noise.rst) | built |

`./avert help`, `./avert COMMAND -help` and `./avert COMMAND --help` print a command's options with their defaults. `make data` characterises nfet_01v8, pfet_01v8 and res_xhigh_po at every corner with the project's standard lists and rewrites the committed tables in data/sky130. `make size` runs `avert size` for trim8 and rewrites cfg/trim8.tcl, and `make emit` draws the committed views from it. Every emitted file starts with a line that names the command that wrote it, so you can emit again and compare.

## Viewing the results

doc/schematic.rst (Viewing the results) gives the commands that open the schematics in xschem and the layouts in Magic and KLayout. doc/characterise.rst links the plots that `make plots` draws. `make pictures` draws a PNG of every built layout into build/pictures with KLayout, run by `$PYTHON_EXE`, which must name a Python that has the klayout module (doc/layout.rst).

## Tools

Every tool that the specification names is served on this machine (ngspice 45, xschem, Magic 8.3, Netgen, KLayout 0.30, OpenVAF, tcllib 2.0), so none is replaced by a nearer one.

## Layout of the repository

| Path | Contents |
|---|---|
| avert | the tclsh entry point |
| lib/avert/ | the tool's packages and the Magic layout bodies |
| cfg/ | configurations |
| data/sky130/ | characterised tables, written by `make data`, committed |
| xschem/trim8/, magic/trim8/ | emitted views, committed |
| xschem/xschemrc | the xschem set-up that finds the kit's and the project's symbols |
| benches/ | ngspice benches that signoff runs |
| signoff/ | trim8.toml, the locked trim8.limits.toml and pending |
| tests/ | tcltest files, tests/cases (own inputs, the stand-in ngspice of tests/cases/standin among them), tests/standin.tcl (its helpers for the test files), tests/faults (patches), tests/misses (listed misses) |
| doc/ | the design review table and the design guides, doc/pictures the layout pictures that `make doc-pictures` draws |

GDS, .mag files, netlists, plots and extraction output are written under build/ and never committed.
