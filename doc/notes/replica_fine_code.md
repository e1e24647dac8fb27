<!-- ---------------------------------------------------------------------------
replica_fine_code.md    restart replica fixed at the middle fine code
---------------------------------------------------------------------------- -->
# Restart replica fixed at the middle fine code

## 1. Failure

The DCO's restart latency rose by about 1.05 ps a fine code (870.1, 901.8 and 923.8 ps at fine 2,
32 and 53, coarse 5, N = 16, scratch runs of the replica bench's deck at typ, 2026-12-22 21:17 to
21:25 UTC, schematic), while the replica's fine bank copy stood at code 32. The restart error
therefore moved by about ±33 ps over the fine range, and the replica bench read it only at fine 32
and N = 20, where the copy is exact (design review, finding M3).

## 2. Cause

The fine bank sits on ring2, whose rise is the second of the two transitions of a restart. The copy
held half its units lifted and half grounded whatever the code.

## 3. Fix

The copy's bank is half of the DCO's bit for bit, each bit lifted or grounded by the same f line
through a small code inverter, so the copy's ring2 rise carries half the load step against half the
drive. The replica bench now reads nine points, fine 1, 32 and 62 at N = 16, 20 and 24, each at the
coarse band that serves it. At N = 16, coarse 0, the DCO's latency rose from 979.4 to 1065.7 ps
from fine 1 to 62 (1.41 ps a code at that band) and the replica's delay from 1220.4 to 1305.4 ps
(1.39 ps a code), and the residual stayed within 8.2 to 9.6 ps (`signoff sim signoff/fretick.toml
replica --corner typ`, started 2026-12-23 05:12 UTC, schematic). Over the nine points the
residual spanned −10.9 to +9.6 ps in that run. With the leg bias of 1/R parts merged, the worst of
the nine was −12.5 ps at N = 24, fine 1, coarse 7, and the restart path less the replica spread by
7.9 ps over them (same bench on a configuration without the crossing rows, started 06:21 UTC,
schematic). At slow the worst was −32.5 ps at N = 24, fine 32, coarse 14, with a spread of 4.4 ps
(same, started 06:35 UTC).
