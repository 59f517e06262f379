#!/bin/sh
# Netlist CELL.sch of SCHEMATICS (default: this folder) into OUTDIR/CELL.spice as a subcircuit
set -eu

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: $0 CELL OUTDIR [SCHEMATICS]" >&2
    exit 2
fi
cell=$1
out=$2
kit=sky130A

here=$(cd "$(dirname "$0")" && pwd)
folder=${3:-$here}
if [ ! -d "$folder" ]; then
    echo "netlist.sh: $folder is not a folder" >&2
    exit 1
fi
folder=$(CDPATH= cd -- "$folder" && pwd)
schematic=$folder/$cell.sch
# PDK_ROOT defaults to /opt/pdk, as in cowgm and the Makefile
rcfile=${PDK_ROOT:-/opt/pdk}/$kit/libs.tech/xschem/xschemrc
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
# 2022 for waveform viewers, which parallel runs would fight over. The
# children's symbols and schematics come from the same folder as the cell.
if ! HOME=$work/home \
    XSCHEM_USER_LIBRARY_PATH=$folder \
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
