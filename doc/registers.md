<!-- ---------------------------------------------------------------------------
registers.md    register map and loop logic of Fretick
---------------------------------------------------------------------------- -->
# Fretick registers

## 1. Ports

The loop logic (fretick_logic) is clocked by the falling edge of ref_clk, and so is its register
port. A write is taken at the fall at which write_enable is high, and it acts from that fall on.
The read port is combinational, so read_data follows the address without a clock. The reset
rst_n is asynchronous and active low. The codes change only at falls, half a window after the
decision that moves them. The table lists the ports.

| Signal | Width | Direction | Function |
|---|---|---|---|
| ref_clk | 1 | in | reference clock from the receiver |
| rst_n | 1 | in | asynchronous reset, active low |
| late | 1 | in | detector decision, valid from 3 ns after the rise of ref_clk |
| div_clk | 1 | in | divided clock, counted by the band search and the lock detector |
| write_enable | 1 | in | write at this fall |
| address | 5 | in | register address |
| write_data | 16 | in | value written |
| read_data | 16 | out | value of the addressed register |
| coarse | 4 | out | coarse band code |
| fine | 6 | out | fine code, out[9:4] |
| frac | 4 | out | dither fraction, out[3:0] |
| p | 4 | out | divider setting, N − 16 |
| run | 1 | out | ring, dither gate and divider run while high |
| pd | 1 | out | DCO bias off while high (standby) |
| load | 1 | out | toggles at every fall, the falls at which the codes may move |
| lock | 1 | out | lock flag |
| realign | 1 | out | divider realign pulse at a return from freeze (section 9) |

The divided clock is counted by two 8-bit Gray counters, one clocked by the fall of div_clk for
the band search and one by its rise for the lock detector, each read through a two-flop
synchroniser on the fall of ref_clk. These are the only crossings of clock domains. In lock a
divided fall meets the fall of ref_clk at which its count is sampled, so the lock detector counts
rises, which lie half a reference period away. The reset is released through a two-flop
synchroniser to the load toggle, the counters' synchronisers and the lock detector. The register port, sequencer, gears and loop filter hold their state until written, so
they take rst_n directly, and a write at the first fall after reset is kept.

## 2. Register map

Addresses not listed read as zero and ignore writes. The reset values of the gear registers are
the tuned values of section 5. The table gives the map.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CONTROL | read, write | 0x0000 | [0] run, [1] close, [2] start (reads 0), [3] auto_recal, [5:4] mode |
| 0x01 | DIVIDER | read, write | 0x0014 | [4:0] N |
| 0x02 | CODES | read, write | 0x2200 | [13:10] coarse, [9:0] integral |
| 0x03 | ACQUIRE | read, write | 0x0099 | [5:0] Kp, [7:6] Ki |
| 0x04 | LEAVE | read, write | 0x0388 | [3:0] run, [7:4] window, [10:8] changes |
| 0x05 | INTERMEDIATE | read, write | 0x0888 | [5:0] Kp, [7:6] Ki, [12:8] length |
| 0x06 | TRACK | read, write | 0x0043 | [5:0] Kp, [7:6] Ki, [9:8] log2 M |
| 0x07 | NARROW | read, write | 0x0141 | [5:0] Kp, [7:6] Ki, [9:8] log2 M |
| 0x08 | STATUS | read, write one to clear | 0x0000 | [2:0] gear, [3] err_cfg, [4] err_range, [5] lost, [6] lock, [7] run, [8] pd, [9] active, [10] late, [15:12] state |
| 0x09 | OUT | read | 0x2200 | [13:10] coarse, [9:0] out |
| 0x0A | KICK | read | 0x0000 | [15:0] proportional term P, signed |
| 0x0B | RELOCK | read, write | 0x00C8 | [5:0] Kp, [7:6] Ki |
| 0x0C | LOCK | read, write | 0xC884 | [2:0] changes, [7:4] span, [11:8] loss run, [15:12] narrow loss run |
| 0x0D | TRIM | read, write | 0x0000 | [7:0] restart offset, signed, read sign-extended |

STATUS bit 10 shows the late input as it is, so the reset value above assumes late low.

## 3. Fields

The table gives each field's meaning and the values that are accepted.

| Register | Field | Accepted values | Function |
|---|---|---|---|
| CONTROL | run | 0, 1 | 0 stops the ring and opens the loop, whatever else is written |
| CONTROL | close | 0, 1 | with run and without start, 1 closes the loop on the preset codes and 0 runs the ring open |
| CONTROL | start | 0, 1 | 1 starts the band search from its first window (section 6) |
| CONTROL | auto_recal | 0, 1 | 1 starts the band search again on a loss of lock |
| CONTROL | mode | 0, 1, 2 | 0 run, 1 freeze, 2 standby (section 9) |
| DIVIDER | N | 16 to 24 | divide ratio, sent to the divider as p = N − 16 |
| CODES | coarse | 0 to 15 | coarse band code |
| CODES | integral | 0 to 1023 | preset of the integral I, and a read returns I |
| all gears | Kp | 0 to 63 | proportional kick in fraction LSB |
| all gears | Ki | 1 to 3 | integral step in fraction LSB |
| LEAVE | run | 0 to 15 | run length that ends acquisition at its sign change, 0 turns the rule off |
| LEAVE | window | 2 to 8 | decisions over which sign changes are counted |
| LEAVE | changes | 1 to 7, below window | sign changes that end acquisition |
| INTERMEDIATE | length | 0 to 31 | least number of windows in the intermediate gear |
| TRACK, NARROW | log2 M | 0, 1, 2 | the integral moves once every M = 1, 2 or 4 windows |
| LOCK | changes | 1 to 7 | least sign changes in a block of 16 windows for lock |
| LOCK | span | 0 to 15 | largest movement of I in LSB over the block for lock |
| LOCK | loss run | 2 to 15 | equal decisions in a row that lose lock |
| LOCK | narrow loss run | 2 to 15 | the same in the narrow gear |
| TRIM | offset | −128 to 127 | restart offset in integral LSB, written by the trim or preset by a write |
| STATUS | gear | read only | 0 acquisition, 1 intermediate, 2 tracking, 3 narrow, 4 relock |
| STATUS | err_cfg, err_range, lost | write 1 to clear | set by a refused write, by a search out of range and by a loss of lock |
| STATUS | active | read only | the decisions act on the codes in this window |
| STATUS | state | read only | 0 off, 1 open, 2 search, 3 trim, 4 closed, 5 freeze, 6 standby, 7 range error |

A write with any field outside its accepted values is refused as a whole, and a DIVIDER write is
refused unless its whole value is 16 to 24. Bits outside the fields of the other registers are
ignored. The register keeps its old value and err_cfg is set. The flags stay set until a write to
STATUS with their bit high. Writing CODES presets I, clears P, sets out = I, sets the coarse code
and returns the loop to acquisition, whatever the state of the loop. An accepted change of N
clears lock and, unless the loop is off, repeats the band search and the restart trim.

## 4. Loop filter

At each fall with active set, the decision d is +1 for early and −1 for late, because a higher
fine code slows the ring. The kick of the window is P = Kp·d, and it stays on the codes for exactly
one window. The integral collects d over M windows and then moves by Ki in the direction of the
sum, or not at all if the sum is zero. In acquisition, the intermediate gear and the relock gear M
is 1. I saturates at 0 and 1023 on its own and never wraps. The codes are out = sat(I + P) in 0 to
1023, with fine = out[9:4] and frac = out[3:0], so the kick crosses into the next fine code where it
must.

While active is low, P is zero and out follows I, or I plus the restart offset where section 7
applies it. active is high when the loop is closed, the ring runs and has run for one window, and
no realign pulse is on. The rise of ref_clk after run goes high releases the ring from a held
divider, so the decision taken there compares nothing and the fall after it is skipped. The loop
acts from the decision of the next rise, one window after the release. Decisions taken while run is
low are discarded as well, such as the one between the fall of pd at a wake and the rise of run,
because the stopped ring gives the detector no divided edge. The loop thus acts first on the
decision at the restarted ring's first divided edge.

## 5. Gears

The loop closes in acquisition, or in the relock gear after a wake or a trim. A gear selected by a
decision applies from the next window on, so the last acquisition kick brakes the phase as it
crosses zero. No gear change waits for the lock flag, except the entry to the narrow gear. The
rules are listed below.

- Acquisition ends at a sign change that closes a run of at least run equal decisions, or when the
  last window decisions hold at least changes sign changes.
- The intermediate gear ends at the second decision of a run, once it has lasted length windows.
- Once a block of 16 windows has found lock, tracking gives way to the narrow gear at the second
  decision of a run or within an alternation of decisions, where I is near the middle of its limit
  cycle, and the intermediate gear hands over to the narrow gear in place of tracking.
- The relock gear ends at its first sign change and hands over to the intermediate gear, which
  then runs as above. Its integral has then overshot the drift by a few LSB, which tracking's Kp
  cannot hold.
- The narrow gear holds until the loop opens or CODES is written.

Acquisition is not left at the first sign change. After a start with codes two fine steps fast and
the edge late (or slow and early), the phase crosses zero within about four windows while the
integral still moves away from the lock code, and the weaker gears can then no longer stop the
drift. The reset values of the gears, tuned in the real-number model (Gear tuning, sections 2 and
3), are given below.

| Gear | Kp | Ki | M | Change |
|---|---|---|---|---|
| acquisition | 25 | 2 | 1 | run 8, or 3 changes in 8 decisions |
| intermediate | 8 | 2 | 1 | at least 8 windows |
| tracking | 3 | 1 | 1 | to narrow on a block found in lock, in mid swing |
| narrow | 1 | 1 | 2 | none |
| relock | 8 | 3 | 1 | first sign change, to intermediate |

## 6. Band search

A write of CONTROL with run and start set begins the search. Each step stops the ring for one
fall with the step's trial codes, raises run at the next fall, and counts the falls of div_clk from
the restart at the following rise up to the fall after the window's last rise. The count is read
two falls after that, because the synchroniser lags by two falls. The divider holds div_clk high
while run is low, so the restart gives one fall, about N / 2 osc cycles in, before the first
divided rise. A count of at least the window plus that fall is fast, because the fall of the
window's last divided rise is in it only if that rise came about half a divided period before the
instant. The decision errs by the divider's duty error alone, so div_clk's duty must lie within
40 to 60 %. A step takes its window plus 4 reference cycles. The table lists the steps.

| Step | Codes tried | Window (cycles) | A fast trial |
|---|---|---|---|
| 0 to 3 | coarse bit 3 to 0 set on the bits found, fine 56 | 16 | clears its coarse bit |
| 4 to 7 | fine bit 5 to 2 set on the bits found | 16, 32, 64, 128 | keeps its fine bit |
| 8 | band 0 at fine 63, or band 15 at fine 0 | 128 | ends in err_range if band 0 |

Higher coarse codes speed the ring and higher fine codes slow it. The coarse search at fine 56, on
the slow side of each band, leaves the target at least five codes inside the band that it finds.
Step 8 runs only in band 0 when every fine trial was fast, or in band 15 when every fine trial was
slow. If band 0 at fine 63 is still fast, or band 15 at fine 0 still slow, the search ends in state
7 with err_range set, the loop open and the ring running at that code. Otherwise the loop closes
in acquisition from the middle of the last step, fine bits 1 and 0 at 2 and the fraction at 8,
after one more stop and restart.

A search takes 336 reference cycles without step 8. Over N of 16, 20 and 24, lock codes at fine
15, 35 and 55 and restart mismatch of 0 and ±40 ps, the lock output rose at most 464 reference
cycles (11.6 µs) after the start write, trim included (`python3 model/tune/run_relock.py`,
2026-12-24 16:37 UTC, sequence bench tests/cases/rtl_loop_tb.sv with a linear DCO of 9 % fine range
and div_clk held high while run is low, model).

## 7. Restart trim

After the first lock of a search, the trim learns an offset of the codes for the start of a
restart. Each of its 8 trials stops the ring for one fall, restarts it with the offset on the codes
from the stop to the fall after the restart, and reads the first decision after the restart. A late
first edge moves the offset down (faster) and an early one up, by 64, 32, 16, 8, 4, 2, 1 and 1 LSB.
A trial takes 3 reference cycles. The loop then restarts on the learned offset and closes in the
relock gear. The offset leaves the codes at the fall after each restart, so that it acts on half a
window and never on the second comparison.

The trim covers only the mismatch between the ring's restart and the detector's view of the
reference, about ±140 ps at N = 20 and Δ = 1.75 ps. The nominal restart latency and divider delay
are matched on the analog side by the restart replica, which delays the detector's reference
(ref_late) through copies of the restart and divider path, because a 0.9 ns latency would need
about 800 LSB of offset. The divider's first rise after a restart comes N + 1 osc rises after the
release, one window plus the restart latency and its own delay after the releasing reference rise,
where ref_late rises one window on. The offset is
applied at every wake from standby and never at a return from freeze. In the same sweep the first
phase error after the trim was within ±2.1 ps.

## 8. Lock detector

The detector judges blocks of 16 windows while the loop is closed. A block finds lock when its
decisions change sign at least changes times, I moves by at most span LSB within it, and the
divided count equals 16 over it and over the block before it. A divided clock a few percent off, as
from a loop balanced on another N, slips by less than a period in one block, so one block in four
could still count 16. Two blocks in a row slip by more than a period for any N from 16 to 24.
Lock is therefore found 32 to 47 windows after the loop closes. Lock is lost on loss run equal decisions in a row (narrow loss run
in the narrow gear) or with I at 0 or 1023. Loss of lock is masked in the acquisition and relock
gears and after a return from freeze until lock returns. A loss clears lock, sets the sticky flag
lost, and with auto_recal set starts the band search again.

The lock flag holds while the loop is open, so that a wake finds it set, and it is cleared by a
search, a CODES write, a change of N, a return from freeze and run written low. The lock output is
the flag gated low from a restart until the trim and, after a wake or the trim, the relock gear
have ended and a block after them has been judged in lock. The count of the block before a
standby still stands at the wake, because the codes are held, so the lock output returns one or
two blocks after the wake, while the phase has relocked within a few cycles.

## 9. Modes

The modes are run, freeze and standby, written in CONTROL with run set. The table gives what each
does.

| Mode | Ring | Loop | Codes |
|---|---|---|---|
| run | running | closed after a search or by close | moved by the loop |
| freeze | running | open, decisions ignored | out = I, held |
| standby | stopped, pd = 1 | open | I plus the restart offset, held |

Standby sets pd and clears run at the fall of the write. A wake (mode written back to run) clears
pd at the fall of the write and sets run at the next fall. The ring restarts on the held codes with
the learned offset at the rise after that, one and a half reference cycles after the wake write,
once the bias has settled, and the loop closes in the relock gear. Relock is counted from that wake
write. A start written in standby, a search started again after a standby aborted it, a start in
freeze mode from standby, and a loop run or closed by hand after run was written low in standby
mode keep the same order.
Over N of 16, 20 and 24, lock codes at fine 15, 35 and 55, drift of 0, ±360 and ±720 ppm (half a
fine step is about 650 ppm) and restart mismatch of 0 and ±40 ps, the 4-cycle mean phase error
stayed within ±25 ps from at most 6 cycles after the wake write (`python3 model/tune/run_relock.py`,
2026-12-24 02:13 UTC, sequence bench, model), one cycle more than with run raised at the fall of
pd (2026-12-22 22:59 UTC). The model bench counts relock from the wake write too, and gave 5.5
cycles at typ and at fast_wcs (`signoff sim signoff/fretick.toml model`, 2026-12-24 02:03 and
02:07 UTC, model on the schematic's figures), against 4.5 with run raised at the fall of pd
(model bench, 2026-12-23 12:35 and 12:41 UTC).

A return from freeze leaves the ring running and realigns only the divider. The logic raises
realign for one reference cycle, from the fall of the write to the next fall. The divider holds its
load state from the fall of ref_late inside the pulse to the next rise of ref_late, and its count
flop releases it at the first osc fall after that rise, as after a restart, while the ring and
dither gate keep running. The first divided rise then comes N − 1 osc periods after the osc rise
that follows that fall, so its error against the next ref_late rise lies between d − T/2 and
d + T/2 plus the delay of the hold gates (d the divider's delay, T the osc period). The decision of the releasing rise is skipped, and the
loop closes in acquisition with loss of lock masked until lock returns, with no restart offset.
The loop deck holds realign low, because the co-simulated logic does not drive it.

The divider's ports became osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdd vss for this.
ref_late times the hold, so that the count restarts near the phase that a restart would give, and
ref_clk with ref_late opens the latch that ends the hold, which must stay shut at the fall that
raises realign, when ref_late is still high.

A standby or freeze written during the search or the trim aborts it, and the wake or return then
starts the search again from its first window. A start written during the search starts it again
from its first window. Run written low stops everything and leaves pd as the mode gives it.

## 10. Start-up writes

After reset a loop is started by one write of CONTROL = 0x0005 (run and start), with DIVIDER
written first where N is not 20. For a loop closed by hand on preset codes, as the loop bench does,
the writes below are made at successive falls.

| Write | Address | Value |
|---|---|---|
| 1 | DIVIDER | N |
| 2 | CODES | coarse·1024 + integral |
| 3 | CONTROL | 0x0003 (run and close) |

The ring is released at the rise after the CONTROL write, and the first decision that acts is
taken one window later. Where run was written low in standby mode, pd is still high, so the
CONTROL write clears pd and run rises one fall later, as at a wake.
