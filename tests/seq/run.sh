#!/usr/bin/env bash
# Wiltune sequencer testbench run
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="$root/build/seq"

# Check tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run.sh: $tool not found" >&2
        exit 2
    fi
done

# Compile
mkdir -p "$build"
echo "using $(iverilog -V 2>/dev/null | head -n 1)"
echo "compiling tb_wt_seq into $build"
iverilog -g2012 -Wall -s tb_wt_seq -o "$build/tb_wt_seq.vvp" \
    "$here/tb_wt_seq.sv" "$root/rtl/wt_seq.sv"

# Run
# vvp -N turns the testbench's $stop on a failure into exit code 1.
log="$build/tb_wt_seq.log"
echo "running tb_wt_seq"
set +e
vvp -N "$build/tb_wt_seq.vvp" | tee "$log"
status=${PIPESTATUS[0]}
set -e

# Judge the closing line
summary="$(tail -n 1 "$log")"
if ! [[ "$summary" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    echo "run.sh: no summary line at the end of the log" >&2
    exit 1
fi
if [ "$status" -ne 0 ] || [ "${BASH_REMATCH[2]}" -ne 0 ] || [ "${BASH_REMATCH[1]}" -eq 0 ]; then
    echo "run.sh: testbench failed (vvp exit $status)" >&2
    exit 1
fi
