# Power: logic over its budget

## 1. Failure

The first estimate of the logic's power at tt, from `scripts/logic_power.sh`
on the mapped netlist held in lock, was 18.2 mW against the 4 mW of the
architecture's budget. Of that, 16.8 mW is the cells and 1.3 mW the CKR net.

## 2. Cause

The mapped logic holds 2,359 flip-flops (sg13g2_dfrbpq_1), and 2,332 of them
take CKR at 125 MHz on every cycle, in lock too. The typical library gives
each about 32 fJ of internal energy a cycle on its clock pin with its output
still, and 25 fJ more when the output changes, so the flip-flops come to about
7 uW each, most of it from the clock. The clock pins alone load CKR with 7.4 pF.
Most of these flip-flops hold registers, calibration results and search
state that do not change in lock, and the budget of 4 mW does not cover a
clock load of this size.

## 3. Fix

Not made yet. The
registers and the calibration and search state can be clock-gated (the kit
has sg13g2_lgcp_1) or enabled from a slower clock, so that only the TDC
decode, the loop filter and the lock detector take CKR in lock. The row's
limit of 90 mW is met without it, but the budget of the architecture is not.
