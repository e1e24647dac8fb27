<!-- ---------------------------------------------------------------------------
logic_intermediate_end.md    tracking entered at the integral's extreme
---------------------------------------------------------------------------- -->
# Tracking entered at the integral's extreme

An intermediate gear of a fixed number of windows made the worst lock of the gear-tuning sweep
jump between 29 and 45 cycles from one length to the next (model). In the bad cases the phase
drifted by about 40 ps right after tracking began and took some 15 windows to return.

The intermediate gear (Kp 8, Ki 2) holds the integral in a limit cycle a few LSB wide. A fixed
length ended it at any point of that cycle, often at an extreme 4 LSB from the lock code, and the
tracking kick of 2 LSB cannot hold that drift while Ki = 1 removes it.

The intermediate gear now ends at the second decision of a run once its length has passed, which
is the middle of the integral's swing. The worst lock is 29 cycles for every length from 4 to 10.
