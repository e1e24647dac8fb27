<!-- ---------------------------------------------------------------------------
dco_coarse_enable_kick.md    period kick after a coarse code change
---------------------------------------------------------------------------- -->
# Period kick after a coarse code change

## 1. Failure

The model bench's first full run (`signoff sim signoff/fretick.toml model --corner typ`, started
2026-12-22 05:12 UTC, schematic, 6.25 ps step) stopped with "band 9: period not monotonic in fine
code". Its local run changed the coarse code from band 5 to band 9 with the ring running and read
band 9 after 16 settling cycles. The period was still falling by about 1 ps a cycle there, from
1373 ps in the first cycle towards 1040 ps.

## 2. Cause

A coarse change kicks the leg bias. In a scratch deck built by the bench's DCO run (typ, fine 56,
2026-12-22 05:19 UTC, schematic), turning bit 2 on (band 10 to 14) lowered vbn by 7 mV and raised
vbp by 9 mV, which recovered over about 15 ns, as the bit's enable lines charged from the rails to
the bias lines through their pass devices. The table gives the period's first excess and the
cycles it took to come within 0.1 ps. The band 12 to 4 row comes from the survey of the failed run
above, the others from a scratch deck of the same kind (typ, fine 56, 2026-12-22 05:06 UTC).

| Change | Bit | First excess | Cycles to 0.1 ps |
|---|---|---|---|
| band 0 to 1 | 0 on | 27 ps | 10 |
| band 1 to 3 | 1 on | 75 ps | 13 |
| band 3 to 2 | 0 off | 2 ps | 2 |
| band 2 to 6 | 2 on | 132 ps | 17 |
| band 7 to 15 | 3 on | 205 ps | more than 15 |
| band 12 to 4 | 3 off | 94 ps | more than 5 |

A higher bit kicks harder, and a bit turning on harder than the same bit turning off.

## 3. Fix

The bench visits the bands in Gray order, so each change moves one bit, and lets each change
settle for as long as its bit needs, 16 to 22 ns after a bit turns on and 3 to 12 ns after one
turns off. With 12 to 16 ns after a bit turned on (run of 2026-12-22 05:40 UTC, same command),
the period still moved by up to 0.36 ps in the last settling cycle and read band 10 0.47 ps long.
A change of several bits between lock bands settles for 28 ns. The bench prints the largest
change of the period over the last settling cycle, so a settle that is too short shows. In the run
of 2026-12-22 05:52 UTC (same command) it was 0.100 ps in the survey and 0.083 ps in the local run,
and bands 10 and 13, each entered as a bit turned on, read 0.21 and 0.15 ps longer at fine 56 than
in the run of 05:27, which entered them as a bit turned off. The survey is good to about 0.2 ps,
a tenth of a fine step.

The DCO itself is unchanged. The kick lasts about 20 ns, against the 34 reference cycles (850 ns)
of each coarse step in the band search of the architecture's loop budgets, so it moves a band
decision only for a target within about 0.1 % of a band's code 56.
