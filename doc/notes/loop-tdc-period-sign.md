# Loop bench: TDC period reading of the wrong sign

## 1. Failure

The first open-loop TDC readings at tt gave 33 steps at tdc_sel 2 and 11 at
tdc_sel 3. Forming P as the reading at 3 less the reading at 2 gave -22 steps,
and the calibration stopped.

## 2. Cause

FBR2 reaches the start side one DCO period after FBR, and the word falls as
the start edge comes later, so tdc_sel 3 reads P steps lower than tdc_sel 2.

## 3. Fix

P is the reading at tdc_sel 2 less the reading at tdc_sel 3, in the loop bench,
the TDC bench and the register description, and the loop bench's test checks
the order.
