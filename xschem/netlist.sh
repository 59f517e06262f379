#!/bin/sh
# Netlist xschem/CELL.sch into OUTDIR/CELL.spice as a subcircuit, for LVS and testbenches
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
out=$2
kit=sky130A

here=$(cd "$(dirname "$0")" && pwd)
schematic=$here/$cell.sch
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/$kit/libs.tech/xschem/xschemrc
for file in "$schematic" "$rcfile"; do
    if [ ! -f "$file" ]; then
        echo "netlist.sh: $file does not exist" >&2
        exit 1
    fi
done
command -v xschem > /dev/null || { echo "netlist.sh: xschem is not on PATH" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/home/.xschem" "$work/netlist"

# xschem can exit 1 without a netlist when HOME has no .xschem folder, so it
# gets a fresh HOME with one. The kit's xschemrc would also open TCP port
# 2022 for waveform viewers, which parallel runs would fight over.
if ! HOME=$work/home \
    XSCHEM_USER_LIBRARY_PATH=$here \
    xschem -n -s -q -x -r --rcfile "$rcfile" \
        --tcl 'set undo_type memory; set bespice_listen_port {}; set lvs_netlist 1; set top_is_subckt 1' \
        -o "$work/netlist" -N "$cell.spice" "$schematic" \
        < /dev/null > "$work/xschem.log" 2>&1
then
    cat "$work/xschem.log" >&2
    echo "netlist.sh: xschem failed on $schematic" >&2
    exit 1
fi

# checks on the netlist
netlist=$work/netlist/$cell.spice
problem=
if [ ! -s "$netlist" ]; then
    problem="xschem wrote no netlist"
elif grep -q 'IS MISSING' "$netlist"; then
    problem="symbols are missing"
elif ! grep -q "^\.subckt $cell " "$netlist" || ! grep -q '^\.ends' "$netlist"; then
    problem="the netlist is not a .subckt $cell"
fi
if [ -n "$problem" ]; then
    cat "$work/xschem.log" >&2
    [ -f "$netlist" ] && cat "$netlist" >&2
    echo "netlist.sh: $problem for $schematic" >&2
    exit 1
fi

mkdir -p "$out"
cp "$netlist" "$out/.$cell.spice.tmp"
mv "$out/.$cell.spice.tmp" "$out/$cell.spice"
