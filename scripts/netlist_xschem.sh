#!/usr/bin/env bash
# Wiltune leaf cell netlists from xschem
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/.." && pwd)"
build="$root/build/xschem"
cells="wt_gm wt_ngm wt_var wt_bank wt_dac wt_buf wt_mute"

# Check tools and kit
if ! command -v xschem >/dev/null 2>&1; then
    echo "netlist_xschem.sh: xschem not found" >&2
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "netlist_xschem.sh: PDK_ROOT is not set" >&2
    exit 2
fi
rcfile="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
if [ ! -f "$rcfile" ]; then
    echo "netlist_xschem.sh: $rcfile not found" >&2
    exit 2
fi

# Prepare user folder
# Create ~/.xschem first because xschem can exit 1 without a netlist when it
# is missing (an empty HOME in CI).
mkdir -p "${HOME:?HOME is not set}/.xschem"
mkdir -p "$build"

# Netlist each cell
# Runs stay sequential and keep undo in memory because concurrent runs
# sharing the disk undo area fail at random.
failed=0
for cell in $cells; do
    schematic="$root/xschem/$cell.sch"
    netlist="$build/$cell.spice"
    log="$build/$cell.log"
    rm -f "$netlist" "$log"
    echo "netlisting $cell"
    if [ ! -f "$schematic" ]; then
        echo "netlist_xschem.sh: $schematic not found" >&2
        failed=1
        continue
    fi
    status=0
    (cd "$root" && xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_netlist 0' \
        -o "$build" --netlist_filename "$cell.spice" "$schematic") >"$log" 2>&1 || status=$?

    # Check the result
    if [ "$status" -ne 0 ]; then
        echo "netlist_xschem.sh: xschem exit $status on $cell (see $log)" >&2
        failed=1
    elif [ ! -s "$netlist" ]; then
        echo "netlist_xschem.sh: no netlist for $cell (see $log)" >&2
        failed=1
    elif ! grep -q "^\.subckt $cell " "$netlist"; then
        echo "netlist_xschem.sh: $netlist has no .subckt $cell line" >&2
        failed=1
    elif grep -q "IS MISSING" "$netlist"; then
        echo "netlist_xschem.sh: $netlist has missing symbols" >&2
        grep "IS MISSING" "$netlist" >&2
        failed=1
    else
        devices=$(grep -c -E '^[XxCcRrMm]' "$netlist" || true)
        echo "  $cell: $devices devices in ${netlist#"$root"/}"
    fi
done

if [ "$failed" -ne 0 ]; then
    echo "netlist_xschem.sh: FAILED" >&2
    exit 1
fi
echo "netlist_xschem.sh: all cells netlisted"
