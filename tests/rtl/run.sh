#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh    Logic reset test, benches, synthesis and cosim
# ------------------------------------------------------------------------------

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"
cd "$root" || exit 2

status=0
started=$(date +%s)

# Pick one "name = value" figure out of a log, empty if absent
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

if iverilog -g2012 -o "$build/reset_tb.vvp" tests/rtl/reset_tb.sv rtl/*.sv \
        2> "$build/reset_tb.build.log" &&
   vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log" 2>&1; then
    unknowns=$(figure reset_unknowns "$build/reset_tb.log")
else
    unknowns=""
fi

if [ -z "$unknowns" ]; then
    echo "reset test did not run, see $build" >&2
    status=1
else
    echo "reset_unknowns = $unknowns"
    [ "$unknowns" -eq 0 ] || status=1
fi

# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

if iverilog -g2012 -o "$build/loop_tb.vvp" tests/rtl/loop_tb.sv \
        rtl/tdc_decode.sv rtl/loop_filter.sv 2> "$build/loop_tb.build.log" &&
   vvp -n "$build/loop_tb.vvp" > "$build/loop_tb.log" 2>&1; then
    failures=$(figure failures "$build/loop_tb.log")
else
    failures=""
fi

if [ -z "$failures" ]; then
    echo "loop bench did not run, see $build" >&2
    status=1
else
    grep -E '^[a-z_]+ = ' "$build/loop_tb.log" | grep -v '^failures'
    grep '^FAIL' "$build/loop_tb.log" | head -n 20
    echo "loop_filter_failures = $failures"
    [ "$failures" -eq 0 ] || status=1
fi

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

if yosys -p "read_slang rtl/*.sv --top osarq_logic; synth -top osarq_logic" \
        > "$build/yosys.log" 2>&1; then
    echo "synthesis_failures = 0"
else
    echo "synthesis_failures = 1"
    echo "synthesis failed, see $build/yosys.log" >&2
    status=1
fi

# ------------------------------------------------------------------------------
# Cosim smoke deck
# ------------------------------------------------------------------------------

# The deck finds the wrapper at build/logic_cosim.vvp, relative to the root.
# A fixed word 6 steps over the zero, then 6 under, must give these codes.
if iverilog -g2012 -o build/logic_cosim.vvp benches/logic_cosim.sv rtl/*.sv \
        2> "$build/logic_cosim.build.log" &&
   ngspice -b benches/cosim_smoke.sp > "$build/cosim_smoke.log" 2>&1; then
    coarse=$(figure coarse "$build/cosim_smoke.log")
    up=$(figure fine_up "$build/cosim_smoke.log")
    down=$(figure fine_down "$build/cosim_smoke.log")
else
    coarse=""
fi

if [ -z "$coarse" ] || [ -z "$up" ] || [ -z "$down" ]; then
    echo "cosim smoke deck did not run, see $build/cosim_smoke.log" >&2
    status=1
else
    echo "cosim_coarse = $coarse"
    echo "cosim_fine_up = $up"
    echo "cosim_fine_down = $down"
    [ "$coarse" -eq 30 ] && [ "$up" -eq 579 ] && [ "$down" -eq 454 ] || status=1
fi

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

# A failed case is a counted figure, not a crash, so only a bench that could
# not run sets the status.
if python3 tests/logic/run_bench.py > "$build/logic_bench.log" 2>&1; then
    logic_failures=$(figure failures "$build/logic_bench.log")
else
    logic_failures=""
fi

if [ -z "$logic_failures" ]; then
    echo "logic bench did not run, see $build/logic_bench.log" >&2
    tail -n 5 "$build/logic_bench.log" >&2
    status=1
else
    grep -E '^[a-z_0-9]+\.[a-z_0-9]+ = ' "$build/logic_bench.log"
    grep -E '^[a-z_0-9]+: (PASS|FAIL)$' "$build/logic_bench.log"
    grep -E '^miss: ' "$build/logic_bench.log"
    echo "failures = $logic_failures"
fi

# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

# CPU of every process this script waited for, from the second line of
# times, which must run in this shell and not in a pipeline's subshell
times > "$build/times.txt"
awk 'NR == 2 {
    total = 0
    for (k = 1; k <= 2; k++) { split($k, part, "m"); total += part[1] * 60 + part[2] }
    printf "cpu_s = %.1f\n", total
}' "$build/times.txt"
echo "wall_s = $(( $(date +%s) - started ))"

exit $status
