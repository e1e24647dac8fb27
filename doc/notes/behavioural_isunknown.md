<!-- ---------------------------------------------------------------------------
behavioural_isunknown.md    false unknown-code stop in the behavioural DCO
---------------------------------------------------------------------------- -->
# False unknown-code stop in the behavioural DCO

## 1. Failure

The first bench run of the behavioural DCO stopped at its second osc rise with "unknown code",
although coarse, fine and dith were all known (Icarus 13, coarse 0111, fine 100000, dith 0).

## 2. Cause

In this Icarus, $isunknown of a concatenation such as {coarse, fine, dith} returns 1 for fully
known operands. On a single vector it is correct.

## 3. Fix

The DCO and the divider test for unknowns by reduction, (^{coarse, fine, dith}) === 1'bx, which
is x exactly when a bit is x or z. tests/test_behavioural.py runs every code path past that check.
