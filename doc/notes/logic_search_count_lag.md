<!-- ---------------------------------------------------------------------------
logic_search_count_lag.md    band search read a stale count
---------------------------------------------------------------------------- -->
# Band search read a stale count

The first run of the band search in the sequence bench (tests/cases/rtl_loop_tb.sv, f0 = 700 MHz,
N = 20, model) chose band 4, whose slowest code is still 3.5 % fast, and the loop never locked.

The two-flop synchroniser of the divided-edge count lags by two falls, and the search read the
count one fall after the window's end. The count it compared then ended half a reference cycle
before the window's last rise, so a ring 4 % fast read as equal to the window, and the detector's
decision at that rise, taken after the phase had run through more than half a period, read it as
slow. The count at the window's start had the opposite fault. It was taken while the ring could
still give one divided edge after run fell, and the search then counted one edge too many.

The search now reads the count two falls after the window's end and takes the start count from the
fall before the restart, when the ring has stopped for sure. The same run then chose band 3 and
fine code 46 against the exact 44.7, and locked.
