#!/usr/bin/env bash
# Wiltune sequencer bench
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${SIGNOFF_DIR:-$root/build/seq}"

# Exit 1 on a non-zero figure with --check, as make seq does
strict=0
if [ "${1:-}" = "--check" ]; then
    strict=1
elif [ $# -gt 0 ]; then
    echo "usage: bench.sh [--check]" >&2
    exit 1
fi

# Check tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "bench.sh: $tool not found" >&2
        exit 1
    fi
done
mkdir -p "$build"
cd "$root"
echo "using $(iverilog -V 2>/dev/null | head -n 1)"

# Compile and run one testbench
# The figure lines are kept out of stdout here, because this script prints
# its own pair once both runs are in.
simulate() {
    local top="$1"
    shift
    echo "compiling $top into $build"
    if ! iverilog -g2012 -Wall -s "$top" -o "$build/$top.vvp" "$@"; then
        echo "bench.sh: $top does not compile" >&2
        exit 1
    fi
    echo "running $top"
    set +e
    vvp -N "$build/$top.vvp" | tee "$build/$top.log" | grep --line-buffered -v -E '^(failures|unknown_outputs) = '
    local status=${PIPESTATUS[0]}
    set -e
    if [ "$status" -ne 0 ]; then
        echo "bench.sh: $top ended with exit code $status" >&2
        exit 1
    fi
}

# Read one figure line from a log
figure() {
    local log="$1" name="$2" lines
    lines="$(grep -E "^$name = " "$log" || true)"
    if [ "$(printf '%s' "$lines" | grep -c '')" -ne 1 ] || ! [[ "$lines" =~ ^$name\ =\ ([0-9]+)$ ]]; then
        echo "bench.sh: no single '$name = N' line in $log" >&2
        exit 1
    fi
    echo "${BASH_REMATCH[1]}"
}

# Run both testbenches
simulate tb_wt_seq_model tests/seq/tb_wt_seq_model.sv rtl/wt_seq.sv model/wt_filter_model.sv
model_failures="$(figure "$build/tb_wt_seq_model.log" failures)"
simulate tb_wt_seq_reset tests/seq/tb_wt_seq_reset.sv rtl/wt_seq.sv
reset_failures="$(figure "$build/tb_wt_seq_reset.log" failures)"
unknown="$(figure "$build/tb_wt_seq_reset.log" unknown_outputs)"

# Report the figures
echo "model testbench: $model_failures failed checks; reset test: $reset_failures failed OFF checks, $unknown unknown output samples"
failures=$((model_failures + reset_failures))
echo "failures = $failures"
echo "unknown_outputs = $unknown"
source "$root/scripts/cpu.sh"
print_cpu
if [ "$strict" -eq 1 ] && { [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ]; }; then
    echo "bench.sh: sequencer bench failed" >&2
    exit 1
fi
