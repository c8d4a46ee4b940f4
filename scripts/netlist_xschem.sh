#!/usr/bin/env bash
# Netlist one xschem schematic as a subcircuit: netlist_xschem.sh CELL.sch OUT_DIR
set -euo pipefail
schematic=$(realpath "$1")
out=$(realpath -m "$2")
here=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$schematic" .sch)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
export OLISTEP_ROOT="$here"

# MESSAGES
# xschem exits 0 on a shorted net, so its message window is read: every line but the file headers fails
export OLISTEP_XSCHEM_REPORT="$out/$name.xschem.txt"
rm -f "$OLISTEP_XSCHEM_REPORT"
xschem -n -s -q -x --rcfile "$here/xschem/xschemrc" --tcl 'set undo_type memory' -o "$out" -N "$name.spice.tmp" \
    --script "$here/scripts/xschem_check.tcl" "$schematic" >/dev/null
test -s "$out/$name.spice.tmp" || { echo "xschem wrote no netlist for $name" >&2; exit 1; }
test -f "$OLISTEP_XSCHEM_REPORT" || { echo "xschem left no message report for $name" >&2; exit 1; }
if grep -v -e '^-----------' -e '^[[:space:]]*$' "$OLISTEP_XSCHEM_REPORT" >&2; then
    echo "xschem reported the lines above for $name" >&2
    exit 1
fi

# xschem comments out the top-level .subckt lines; they are restored so that levels above can call the cell
sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$out/$name.spice.tmp" > "$out/$name.spice"
rm -f "$out/$name.spice.tmp"
grep -q "^\.subckt $name " "$out/$name.spice" || { echo "no .subckt $name in netlist" >&2; exit 1; }
