# Calibration bench: floating CKR net in the tank loads

## 1. Failure

With the idle peak detector, comparator and their tie resistors taken out of
the tank loads, the operating point failed: gmin and source stepping both
failed with a singular matrix at xloads.ckr, and the transient stopped with
"timestep too small".

## 2. Cause

The fixture's CKR wire load (cw_ckr, 10 fF) stayed on a net that nothing
else reached, so the net had no DC path.

## 3. Fix

cw_ckr is taken out of the loads with the detector. The bench's own CKR net
carries the top level's cw_ckr, so the wire load stays where the comparator
and the logic meet it.
