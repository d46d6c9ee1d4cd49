# avert-dnl

avert-dnl sizes, draws and checks fine-coarse current-steering trim DACs on the SKY130 open PDK. Its tool, `avert`, is a Tcl program that runs under tclsh and drives ngspice, xschem and Magic. The first block is trim8, an 8-bit trim DAC at 1.8 V built from 38 unit current cells (source, cascode and two steering switches) in a ring of dummies, a ladder of unit res_xhigh_po resistors, a bias block and a thermometer decoder of sky130_fd_sc_hd cells (doc/schematic.rst).

## Commands

| Command | What it does | State |
|---|---|---|
| `avert characterise -device nfet_01v8 -L {1 2 4 8} -mc 40 -seed 7` | writes gm/ID, mismatch and Pelgrom fit tables under data/sky130/ (doc/characterise.rst) | built |
| `avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -out cfg/trim8.tcl` | sizes the unit source and unit resistor for the carry budget and the block yield, confirms them by Monte Carlo, sizes the bias block (doc/bias.rst) and writes the configuration (doc/size.rst) | built |
| `avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8` | writes the xschem schematic and symbol of every trim8 cell, and the Magic Tcl layouts of trim8_unit and trim8_res | schematics built, other layouts open |
| `make signoff CONFIG=trim8` | builds netlists and GDS from the emitted views and runs the sign-off, with the unit, bias and linearity benches (doc/linearity.rst) | built |

`make data` characterises nfet_01v8, pfet_01v8 and res_xhigh_po at every corner with the project's standard lists and rewrites the committed tables. `make size` runs `avert size` for trim8 and rewrites cfg/trim8.tcl, and `make emit` draws the views from it. Every emitted file starts with a line that names the command that wrote it, so you can emit again and compare.

## Set-up on a fresh machine

The project needs the sky130A PDK under `$PDK_ROOT`, and ngspice, xschem, Magic, Netgen and KLayout on the path. It also needs `signoff`, the sign-off tool, which the project uses as it is installed. Only the last line of `signoff run`, when it reads SIGNOFF PASS, means that a block is signed off. SIGNOFF OPEN means that every failure is an open item of signoff/pending.

Run the main job:

    make signoff CONFIG=trim8

Run the tests:

    make test

`bash .ci/run` does both on a clean clone. It installs the Debian packages it needs (tcl, tcllib, make, patch, rsync, gnuplot-nox, time), gives xschem a $HOME/.xschem folder, draws the characterisation plots (`make plots`, SVG under build/plots), builds every netlist and layout from source, characterises the devices again into build/data (`make data DATA=build/data/sky130`), sizes trim8 again into build/cfg (`make size-check`), runs `signoff run signoff/trim8.toml` whole and prints signoff/pending.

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
| benches/ | ngspice benches that signoff runs |
| signoff/ | trim8.toml, the locked trim8.limits.toml and pending |
| tests/ | tcltest files, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (patches) |
| doc/ | the design review table and design notes |

GDS, .mag files, netlists and extraction output are written under build/ and never committed.
