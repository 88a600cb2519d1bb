# Calibration bench: a file name in a d_cosim plusarg

## 1. Failure

The first calibration deck passed the trial log's path to the wrapper as
"+trials=<path>" in the d_cosim sim_args. ngspice stopped while reading the
netlist with "Undefined parameter" and "Cannot compute substitute" on that
line, for an absolute path and for a bare file name alike.

## 2. Cause

ngspice reads the text after "=" inside the sim_args strings as a parameter
expression, so only numbers survive.

## 3. Fix

The wrapper takes "+trials=1" as a flag and writes its log under a fixed
name (calibration_trials.txt) in the run folder, where ngspice runs.
