<!-- ---------------------------------------------------------------------------
dco_coarse_enable_kick.md    period kick after a coarse code change
---------------------------------------------------------------------------- -->
# Period kick after a coarse code change

## 1. Failure

The model bench's first period table stopped with "band 9: period not monotonic in fine code".
Its local run (benches/model.py at typ, schematic, 6.25 ps step) changed the coarse code from
band 5 to band 9 with the ring running and read band 9 after 16 settling cycles. The period was
still falling by about 1 ps a cycle there, from 1373 ps in the first cycle towards 1040 ps.

## 2. Cause

A coarse change kicks the leg bias. In a scratch deck of the bench (typ, fine 56), turning bit 2
on (band 10 to 14) lowered vbn by 7 mV and raised vbp by 9 mV, which recovered over about 15 ns,
as the bit's enable lines charged from the rails to the bias lines through their pass devices.
The table gives the period's first excess and the cycles it took to come within 0.1 ps, from the
same bench's scratch runs.

| Change | Bit | First excess | Cycles to 0.1 ps |
|---|---|---|---|
| band 0 to 1 | 0 on | 27 ps | 10 |
| band 1 to 3 | 1 on | 75 ps | 13 |
| band 3 to 2 | 0 off | 2 ps | 2 |
| band 2 to 6 | 2 on | 132 ps | 17 |
| band 7 to 15 | 3 on | 205 ps | more than 15 |
| band 12 to 4 | 3 off | 94 ps | more than 5 |

A higher bit kicks harder, and a bit turning on harder than one turning off, except bit 3.

## 3. Fix

The bench visits the bands in Gray order, so each change moves one bit, and lets each change
settle for as long as its bit needs, 16 to 22 ns after a bit turns on and 3 to 12 ns after one
turns off. With 12 to 16 ns after a bit turned on, the period still moved by up to 0.36 ps in the
last settling cycle and read up to 0.47 ps long (band 10 at typ). A change of several bits between lock bands settles for 28 ns. The bench prints the largest change of the period over
the last settling cycle, so a settle that is too short shows. The DCO itself is unchanged. The
kick lasts about 20 ns, against the 34 reference cycles (850 ns) of each coarse step in the band
search of the architecture's loop budgets, so it moves a band decision only for a target within
about 0.1 % of a band's code 56.
