<!-- ---------------------------------------------------------------------------
dco_output_load_jitter.md    osc edges moved by the divider's input state
---------------------------------------------------------------------------- -->
# Osc edges moved by the divider's input state

## 1. Failure

In the first stepped fine sweep (benches/dco.py at typ, c = 4) the periods read at osc
alternated by 2 to 3 ps from one cycle to the next, and the fine DNL came out at 2.3 LSB. Read
at ring2 in the same run, the periods were smooth to 0.3 ps within each code.

## 2. Cause

The divider input is the gate of several TSPC stages whose capacitance and Miller charge depend
on the state of the cell, which changes every osc cycle. With a 3 um output driver the osc edge
moved with that state. With the divider fed through an extra kit buffer the alternation went
away, and a third inverter in the dco did not remove it, so the ring itself was not pulled.

## 3. Fix

The output driver was doubled (XMo3, XMo4) and its first stage (XMo1, XMo2) loads ring2 with a
constant gate, which lowered the alternation at osc to about 1.5 ps. The bench reads periods on
ring2 and keeps osc for the restart latency. The remaining alternation reaches the clock buffer
and counts against the cycle-to-cycle budget of the loop.
