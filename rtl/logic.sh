#!/bin/sh
# -----------------------------------------------------------------------------
# logic.sh  Icarus benches of the lock controller
# -----------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "logic.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR"
    work=$(cd "$SIGNOFF_DIR" && pwd)
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    trap 'exit 130' INT TERM
fi

# =============================================================================
# Compile and run
# =============================================================================

# Each bench ends itself at its own cycle limit and then prints its count, so
# a log without a count is a crash or a bench that stopped early.
run_bench() {
    bench=$1
    if ! iverilog -g2012 -o "$work/$bench" "$root/rtl/$bench.sv" "$root/rtl/bhal_lock.sv" \
            >"$work/$bench.compile.log" 2>&1; then
        cat "$work/$bench.compile.log" >&2
        echo "logic.sh: $bench does not compile" >&2
        exit 1
    fi
    status=0
    vvp -n "$work/$bench" >"$work/$bench.log" 2>&1 || status=$?

    # the bench's own count lines are renamed, so that only the totals below
    # read as figures
    sed -e 's/ = / /g' -e "s/^/$bench: /" "$work/$bench.log"
    if [ "$status" -ne 0 ]; then
        echo "logic.sh: $bench exited with status $status" >&2
        exit 1
    fi
}

# exactly one line "NAME = N" in a bench's log, or nothing
count() {
    lines=$(grep -E "^$2 = [0-9]+\$" "$work/$1.log" || true)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "logic.sh: $1 printed no single count of $2" >&2
        exit 1
    fi
    printf '%s\n' "$lines" | sed "s/^$2 = //"
}

run_bench tb_bhal_lock
run_bench tb_bhal_lock_reset

bench_failures=$(count tb_bhal_lock failures)
reset_failures=$(count tb_bhal_lock_reset failures)
reset_unknowns=$(count tb_bhal_lock_reset unknowns)

# =============================================================================
# Figures
# =============================================================================

echo "failures = $((bench_failures + reset_failures))"
echo "unknowns = $reset_unknowns"
