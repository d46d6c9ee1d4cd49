#!/bin/sh
# xschem netlist of one cell
set -u

fail() {
    echo "xschem_netlist: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: xschem_netlist.sh CELL.sch OUTDIR"
schematic=$1
outdir=$2
cell=$(basename "$schematic" .sch)
netlist=$outdir/$cell.spice

# Check the inputs and tools
[ -f "$schematic" ] || fail "$schematic does not exist"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "$rcfile does not exist"
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"

# Prepare the folders
# xschem names its scratch folders from the clock and crashes when two runs
# pick the same name, and it fails while creating a missing ~/.xschem that
# another run is creating too. Give every run its own scratch folder and make
# ~/.xschem beforehand.
mkdir -p "$outdir" || fail "can't create $outdir"
scratch=$(mktemp -d) || fail "can't create a scratch folder"
trap 'rm -rf "$scratch"' EXIT
if [ -z "${HOME:-}" ] || ! mkdir -p "$HOME/.xschem" 2>/dev/null; then
    # Run xschem in a home of its own when HOME is unset or can't be written
    export HOME=$scratch/home
    mkdir -p "$HOME/.xschem" || fail "can't create $HOME/.xschem"
fi
rm -f "$netlist"
draft=$scratch/$cell.spice

# Netlist as a subckt in LVS format
# The netlist is written to the scratch folder and moved only once it passes,
# so a failed run leaves no file for make to take as up to date.
echo "xschem_netlist: $schematic -> $netlist"
xschem -n -s -q -x -r --rcfile "$rcfile" \
    --preinit "set XSCHEM_TMP_DIR {$scratch}" \
    --tcl "append XSCHEM_LIBRARY_PATH {:$(cd "$(dirname "$schematic")" && pwd)}; set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}" \
    -o "$scratch" "$schematic" </dev/null >"$scratch/log" 2>&1
status=$?

# Judge the run
# xschem exits 0 on a file it can't parse and writes an empty subckt, so its
# messages and the netlist are checked as well as the exit code.
if [ $status -ne 0 ]; then
    cat "$scratch/log" >&2
    fail "xschem exited with $status on $schematic"
fi
if grep -a -q -e 'SKIP RECORD' -e 'SKIPPING' -e 'malformed' -e 'missing fields' \
        -e 'Symbol not found' -e 'unable to open' -e 'Error' "$scratch/log"; then
    cat "$scratch/log" >&2
    fail "xschem reported problems in $schematic"
fi
[ -s "$draft" ] || fail "xschem wrote no netlist for $schematic"
grep -q "^\.subckt $cell [^ ]" "$draft" || fail "the netlist of $schematic has no '.subckt $cell' line with ports"
if grep -q 'IS MISSING' "$draft"; then
    fail "the netlist of $schematic has missing symbols"
fi
grep -q '^[XxMmRrCc]' "$draft" || fail "the netlist of $schematic has no devices"

# Publish the netlist
mv -f "$draft" "$netlist" || fail "can't write $netlist"
echo "xschem_netlist: wrote $netlist"
