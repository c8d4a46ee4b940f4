#!/usr/bin/env bash
# Netlist one xschem schematic as a subcircuit: netlist_xschem.sh CELL.sch OUT_DIR
set -euo pipefail
schematic=$(realpath "$1")
out=$(realpath -m "$2")
here=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$schematic" .sch)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
export OLISTEP_ROOT="$here"

# xschem comments out the top-level .subckt lines; they are restored so that levels above can call the cell
xschem -n -s -q -x --rcfile "$here/xschem/xschemrc" --tcl 'set undo_type memory' -o "$out" -N "$name.spice.tmp" "$schematic" >/dev/null
test -s "$out/$name.spice.tmp" || { echo "xschem wrote no netlist for $name" >&2; exit 1; }
sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' "$out/$name.spice.tmp" > "$out/$name.spice"
rm -f "$out/$name.spice.tmp"
grep -q "^\.subckt $name " "$out/$name.spice" || { echo "no .subckt $name in netlist" >&2; exit 1; }
