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
| div_clk | 1 | in | divided clock, counted for the band search and the lock detector |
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
| load | 1 | out | toggles at every fall, at which the codes may move |
| lock | 1 | out | lock flag |

## 2. Register map

Addresses not listed read as zero and ignore writes. The reset values of the gear registers are
the tuned values of section 5. The table gives the map.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0x0000 | [0] run, [1] close |
| 0x1 | DIVIDER | read, write | 0x0014 | [4:0] N |
| 0x2 | CODES | read, write | 0x2200 | [13:10] coarse, [9:0] integral |
| 0x3 | ACQUIRE | read, write | 0x0099 | [5:0] Kp, [7:6] Ki |
| 0x4 | LEAVE | read, write | 0x0388 | [3:0] run, [7:4] window, [10:8] changes |
| 0x5 | INTERMEDIATE | read, write | 0x0888 | [5:0] Kp, [7:6] Ki, [12:8] length |
| 0x6 | TRACK | read, write | 0x0044 | [5:0] Kp, [7:6] Ki, [9:8] log2 M |
| 0x8 | STATUS | read, write one to clear | 0x0000 | [1:0] gear, [2] err_cfg, [3] run, [4] close, [5] late, [6] active |
| 0x9 | OUT | read | 0x2200 | [13:10] coarse, [9:0] out |
| 0xA | KICK | read | 0x0000 | [15:0] proportional term P, signed |

STATUS bit 5 shows the late input as it is, so the reset value above assumes late low.

## 3. Fields

The table gives each field's meaning and the values that are accepted.

| Register | Field | Accepted values | Function |
|---|---|---|---|
| CONTROL | run | 0, 1 | 1 releases the ring at the next rise of ref_clk, 0 stops it |
| CONTROL | close | 0, 1 | 1 lets the decisions act on the codes |
| DIVIDER | N | 16 to 24 | divide ratio, sent to the divider as p = N − 16 |
| CODES | coarse | 0 to 15 | coarse band code |
| CODES | integral | 0 to 1023 | preset of the integral I; a read returns I |
| ACQUIRE, INTERMEDIATE, TRACK | Kp | 0 to 63 | proportional kick in fraction LSB |
| ACQUIRE, INTERMEDIATE, TRACK | Ki | 1, 2 | integral step in fraction LSB |
| LEAVE | run | 0 to 15 | run length that ends acquisition at its sign change, 0 turns the rule off |
| LEAVE | window | 2 to 8 | decisions over which sign changes are counted |
| LEAVE | changes | 1 to 7, below window | sign changes that end acquisition |
| INTERMEDIATE | length | 0 to 31 | least number of windows in the intermediate gear |
| TRACK | log2 M | 0, 1, 2 | the integral moves once every M = 1, 2 or 4 windows |
| STATUS | gear | read only | 0 acquisition, 1 intermediate, 2 tracking |
| STATUS | err_cfg | write 1 to clear | set by a refused write |
| STATUS | active | read only | the decisions act on the codes in this window |

A write with any field outside its accepted values is refused as a whole, and a DIVIDER write is
refused unless its whole value is 16 to 24. Bits outside the fields of the other registers are
ignored. The register keeps its
old value and err_cfg is set. The flag stays set until a write to STATUS with bit 2 high. Writing
CODES presets I, clears P, sets out = I and returns the loop to acquisition, whatever the state of
the loop.

## 4. Loop filter

At each fall with active set, the decision d is +1 for early and −1 for late, because a higher
code slows the ring. The kick of the window is P = Kp·d, and it stays on the codes for exactly
one window. The integral collects d over M windows and then moves by Ki in the direction of the
sum, or not at all if the sum is zero. In acquisition and the intermediate gear M is 1. I
saturates at 0 and 1023 and never wraps. The codes are out = sat(I + P) in 0 to 1023, with fine =
out[9:4] and frac = out[3:0].

While active is low, P is zero and out follows I. active is high when run and close are set and
the ring has run for one window. The rise of ref_clk after run goes high releases the ring from a
held divider, so the decision taken there compares nothing and the fall after it is skipped. The
loop acts from the decision of the next rise, one window after the release.

## 5. Gears

The loop starts in acquisition whenever active rises or CODES is written. A gear selected by a
decision applies from the next window on, so the last acquisition kick brakes the phase as it
crosses zero. No gear change waits for a lock flag. The rules are listed below.

- Acquisition ends at a sign change that closes a run of at least run equal decisions, or when the
  last window decisions hold at least changes sign changes.
- The intermediate gear ends at the second decision of a run, once it has lasted length windows.
- Tracking holds until the loop is opened or CODES is written.

Acquisition is not left at the first sign change. After a start with codes two fine steps fast and
the edge late (or slow and early), the phase crosses zero within about four windows while the
integral still moves away from the lock code, and the weaker gears can then no longer stop the
drift. A long run ends only once the integral has turned the phase back, so the drift left is
below the intermediate kick. The intermediate gear ends in mid swing of its integral, where I is
close to the lock code. The reset values of the gears, tuned in the real-number model (Gear
tuning, section 2), are given below.

| Gear | Kp | Ki | M | Change |
|---|---|---|---|---|
| acquisition | 25 | 2 | 1 | run 8, or 3 changes in 8 decisions |
| intermediate | 8 | 2 | 1 | at least 8 windows |
| tracking | 4 | 1 | 1 | none |

## 6. Start-up writes

After reset a loop closes in at most three writes, one at each fall, in the order below. The
DIVIDER write can be left out for N = 20, which is its reset value.

| Write | Address | Value |
|---|---|---|
| 1 | DIVIDER | N |
| 2 | CODES | coarse·1024 + integral |
| 3 | CONTROL | 0x0003 (run and close) |

The ring is released at the rise after the CONTROL write, and the first decision that acts is
taken one window later.
