# Loop bench: logic cycle log lost or refused

## 1. Failure

The settling deck logged only the first CKR cycle of a 50 ns run on standard
output. Passing a file name for the log as a plusarg then stopped ngspice with
"Undefined parameter" on the `.model` line.

## 2. Cause

The Icarus shim's standard output is not flushed when ngspice ends, and
ngspice reads the text after `=` in a sim_args string as an expression.

## 3. Fix

The wrapper `logic_cosim` takes `+cycle_log=1` and writes `logic_cycles.txt`
in the run folder, flushed every cycle. Each deck runs in its own folder.
