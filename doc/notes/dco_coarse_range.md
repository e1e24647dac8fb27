<!-- ---------------------------------------------------------------------------
dco_coarse_range.md    coarse range short of the plan with a 14-unit base
---------------------------------------------------------------------------- -->
# Coarse range short of the plan with a 14-unit base

## 1. Failure

With a base leg of 14 units the frequency at c = 15 was only 1.60 times that at c = 0 (typ,
f = 0), where (14 + 15) / 14 = 2.07 was planned. The range from f(0, 63) at the fast corner to
f(15, 0) at the slow corner then needs a corner spread near 1.0.

## 2. Cause

The period of the ring falls less than the inverse of its drive. A part of the period does not
scale with the number of legs, and the bias lines sag by a few millivolts as more legs switch,
which near threshold costs several percent of the leg current. Ideal bias sources recovered only
a third of the shortfall.

## 3. Fix

The base leg was cut to 10 units. The bottom coarse step is then 7.3 % at typ and the range at
c = 15 rises to 1.89 times that at c = 0, which meets the range with the measured spread.
