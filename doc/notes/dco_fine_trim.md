<!-- ---------------------------------------------------------------------------
dco_fine_trim.md    fine bit widths trimmed from drifting periods
---------------------------------------------------------------------------- -->
# Fine bit widths trimmed from drifting periods

## 1. Failure

The widths of fine bits 1 to 5 had been raised by 1.4 to 7.7 % to correct a per-unit weight
that appeared to fall with the finger count. The stepped sweep (benches/dco.py at typ, c = 4)
then gave steps of 2.8, 4.2 and 6.5 ps at the carries into bits 3, 4 and 5 against a mean step
of 1.86 ps.

## 2. Cause

The weights had been read from separate restarts, each measured within the first 15 cycles,
while the bias was still settling after the restart. The settling added an error of a few
picoseconds that differed from run to run. In one continuous run the untrimmed bank is binary.

## 3. Fix

Every bit is again one finger of the unit width per unit. The fine sweep runs as one transient
with 20 cycles of settling before the first code is read.
