#!/bin/sh
# ------------------------------------------------------------------------------
# run_loop.sh    Loop bench at one corner, with progress, plot and summary
# ------------------------------------------------------------------------------

set -u

corner=${1:?usage: run_loop.sh CORNER [PYTHON]}
python=${2:-python3}
out=build/signoff/osarq.sim.loop
run="$out/spec/loop/$corner"
log="$run/command.log"

# The bench writes its progress to its own log, so follow that while it runs.
signoff sim signoff/osarq.toml loop --corner "$corner" --out "$out" > "build/loop-$corner.verdict" 2>&1 &
pid=$!
started=$(date +%s)
while kill -0 "$pid" 2>/dev/null && [ ! -f "$log" ]; do
    sleep 2
done
[ -f "$log" ] && tail -n +1 -f --pid="$pid" "$log"
wait "$pid"
status=$?

# plot and summary, whatever the verdict
echo "== loop bench at $corner: $(( $(date +%s) - started )) s of wall time"
$python scripts/plot_lock.py "$run" doc/plots/lock_transient.png || status=1
echo "== figures"
grep -E '^[a-z_0-9]+ = ' "$log" 2>/dev/null || echo "the bench printed no figures"
echo "== verdict"
cat "build/loop-$corner.verdict"
exit $status
