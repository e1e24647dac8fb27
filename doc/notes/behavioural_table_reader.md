<!-- ---------------------------------------------------------------------------
behavioural_table_reader.md    period table rejected by the behavioural DCO
---------------------------------------------------------------------------- -->
# Period table rejected by the behavioural DCO

## 1. Failure

The behavioural DCO refused well-formed period tables in two ways. First the header check failed
on "c,f,period_ps", then, once that was mended, every table was stopped as "garbled" after its
last row (tests/test_behavioural.py, test_table_codes_and_interpolation).

## 2. Cause

This Icarus reads "\r" in a string literal as a plain r, so the blank-dropping function also
dropped every r of the header. Its $fscanf at the end of the file returns neither 3 nor -1 when
the format begins by skipping blanks, so the end of the file looked like a short row.

## 3. Fix

Blanks and line ends are matched by their codes (8'h0d for the carriage return). The table is
read a line at a time with $fgets, blank lines are skipped, and each row is parsed with $sscanf,
which must find all three fields. The test now passes with tables that are full, partial,
missing or garbled.
