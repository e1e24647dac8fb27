<!-- ---------------------------------------------------------------------------
logic_restart_offset_spill.md    restart offset reached the second window
---------------------------------------------------------------------------- -->
# Restart offset reached the second window

With the learned restart offset held on the codes from the stop to the fall after the first
decision, a wake with 40 ps of restart mismatch and half a fine step of drift relocked in 11 to 23
cycles for every relock gear from Kp 4 to 12 and Ki 1 to 3 (sequence bench, N = 20, model).

The codes move only at falls, so an offset held up to the fall after the first decision also acts
on the first half of the second window. The trim learns the offset from the first decision alone,
so the half window that follows moved the second divided edge by about half the offset (20 ps at
an offset of 18 LSB), a phase step the relock gear then had to undo.

The offset now leaves the codes at the fall after the restart, so it acts on the half window from
the restart to that fall and on nothing after it, in the trim's trials and at every wake alike.
The trim field was widened to 8 bits for the smaller effect of each LSB. The same sweep then gave a
worst relock of 5 cycles with the relock gear at Kp 8, Ki 3.
