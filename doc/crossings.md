<!-- ---------------------------------------------------------------------------
crossings.md    block benches at the crossings of the corners
---------------------------------------------------------------------------- -->
# Crossings of the corners

## 1. Conditions

The three sign-off corners pair slow process with heat and fast process with cold, and each pairs
the transistors with passives of the same side. A bias or a threshold that moves with temperature
can look well tracked there and fail inside the ranges that the specification allows. The receiver,
detector, divider and clock driver were therefore run once more at the crossings of those ranges,
as the specification asks before the corners count as closed. The table lists the conditions.

| Condition | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| typ (sign-off) | tt | 1.2 V | 27 C | typ |
| slow (sign-off) | ss | 1.14 V | 105 C | wcs |
| fast (sign-off) | ff | 1.26 V | -40 C | bcs |
| slow and cold | ss | 1.14 V | -40 C | wcs |
| fast and hot at low supply | ff | 1.14 V | 105 C | bcs |
| slow with fast passives | ss | 1.14 V | -40 C and 105 C | bcs |
| fast with slow passives | ff | 1.14 V or 1.26 V | -40 C and 105 C | wcs |

Slow transistors are hardest at the low supply for every figure here, so ss with bcs passives was
run at 1.14 V, at both ends of the temperature range. For ff with wcs passives the harder supply
depends on the block. The receiver was run at both supplies, and its least hysteresis comes at
1.14 V. The detector was run at 1.14 V, where its transistors are slowest. The divider and the
clock driver were run at 1.26 V, where they draw most, because their timing is far from its limits
at ff. Section 3 names the harder case of each block.

The DCO and the dither gate are being redesigned, so neither was run or edited here. Their
crossings stand in the pending list.

## 2. Runs

Each run is the block's own bench from benches/blocks, unchanged except for its corner lines. The
command `benches/blocks/corner_run.sh BENCH PROCESS VDD TEMP PASSIVES TAG` copies the bench to
build/crossings/BENCH_tb.TAG.sp with the kit's corner libraries for the transistors, resistors,
capacitors and HBTs, the temperature and the supply replaced, and runs it there in ngspice 45 on
one thread. It fails when a corner line is not replaced or when ngspice reports an error. These
runs are outside CI. Every figure below comes from the schematics, the hand-written netlists with
estimated wire loads, and none from a model or an extracted layout. The receiver's runs were
started on 2026-12-23 and all others on 2026-12-22, and the tables give the command's arguments
and the start time in UTC. Each figure is held to its budget in the block table of Fretick
architecture, section 2, which the first row of each table repeats as plan.

## 3. Results

### 3.1 Receiver

The receiver bench gives the hysteresis and the centre of the thresholds from two DC sweeps, the
delay from the pad at vdd/2 to ref_clk at vdd/2 for four input cases, and the largest supply power
of the cases. The inputs are rail to rail and 0.6 V peak to peak about vdd/2, each on 100 ps edges
(125 ps ramps, 100 ps from 10 to 90 %) and on 2 ns edges (2.5 ns ramps), through 50 ohm and 1 pF of
pad. Each delay is the worse of the rising and falling edges. The plan's budget is the one of the
design review's finding M11, at most 300 ps on 100 ps edges and 1.5 ns on 2 ns edges at every
corner, and what the slow edge adds as jitter belongs to the random-jitter estimate, which is not
built. The receiver is the one of section 4.1. The bench differs from that of the runs of
2026-12-22 in three ways: the 100 ps edges are now taken from 10 to 90 % (they were 100 ps ramps),
the case of 0.6 V on 100 ps edges is new, and a 1 Tohm shunt on every node lets the operating point
converge at ss, 1.14 V, -40 C with the fifth receiver in the deck. The runs below were all
started on 2026-12-23. The harder case of ss with bcs passives is -40 C (largest hysteresis,
longest delays), and that of ff with wcs passives is 1.14 V and 105 C (least hysteresis).

The table gives every condition of section 1, the five sign-off corners first.

| Condition | Hysteresis (mV) | Centre (mV) | Delay, 100 ps edges (ps) | Delay, 0.6 V pp, 100 ps edges (ps) | Delay, 2 ns edges (ps) | Delay, 0.6 V pp, 2 ns edges (ps) | Power (µW) | Run | Source |
|---|---|---|---|---|---|---|---|---|---|
| plan | ≥ 100 | | ≤ 300 | ≤ 300 | ≤ 1500 | ≤ 1500 | ≤ 300 | | |
| typ (tt, 1.2 V, 27 C, typ) | 184 | 602 | 176 | 276 | 595 | 909 | 10.4 | `ref_rx tt 1.2 27 typ typ`, 04:58 | schematic |
| slow (ss, 1.14 V, 105 C, wcs) | 180 | 570 | 255 | 399 | 717 | 1056 | 7.4 | `ref_rx ss 1.14 105 wcs slow`, 04:59 | schematic |
| fast (ff, 1.26 V, -40 C, bcs) | 182 | 634 | 126 | 193 | 490 | 793 | 15.5 | `ref_rx ff 1.26 -40 bcs fast`, 05:00 | schematic |
| slow_bcs (ss, 1.14 V, 105 C, bcs) | 180 | 570 | 230 | 364 | 717 | 1056 | 7.4 | `ref_rx ss 1.14 105 bcs slow_bcs`, 05:01 | schematic |
| fast_wcs (ff, 1.26 V, -40 C, wcs) | 182 | 634 | 135 | 208 | 490 | 793 | 15.5 | `ref_rx ff 1.26 -40 wcs fast_wcs`, 05:02 | schematic |
| slow and cold (ss, 1.14 V, -40 C, wcs) | 241 | 567 | 228 | 437 | 825 | 1296 | 7.1 | `ref_rx ss 1.14 -40 wcs ss_cold_wcs`, 04:56 | schematic |
| fast and hot (ff, 1.14 V, 105 C, bcs) | 123 | 579 | 157 | 215 | 491 | 718 | 14.4 | `ref_rx ff 1.14 105 bcs ff_hot_bcs`, 05:03 | schematic |
| slow with fast passives (ss, 1.14 V, -40 C, bcs) | 241 | 567 | 212 | 410 | 825 | 1296 | 7.1 | `ref_rx ss 1.14 -40 bcs ss_cold_bcs`, 05:04 | schematic |
| fast with slow passives (ff, 1.14 V, 105 C, wcs) | 123 | 579 | 174 | 238 | 491 | 718 | 14.4 | `ref_rx ff 1.14 105 wcs ff_hot_wcs_low`, 05:06 | schematic |
| fast with slow passives (ff, 1.14 V, -40 C, wcs) | 184 | 574 | 159 | 241 | 577 | 874 | 9.6 | `ref_rx ff 1.14 -40 wcs ff_cold_wcs_low`, 05:07 | schematic |
| fast with slow passives (ff, 1.26 V, 105 C, wcs) | 126 | 638 | 152 | 214 | 431 | 672 | 26.8 | `ref_rx ff 1.26 105 wcs ff_hot_wcs`, 05:08 | schematic |

The hysteresis meets the plan at every condition, with 123 mV at the least, and so does the power,
with 26.8 µW at the most. On 2 ns edges the delay is at most 825 ps rail to rail and 1296 ps at
0.6 V peak to peak, both at ss, 1.14 V, -40 C, within the 1.5 ns of the new budget at every
condition, so the receiver meets its budget on slow edges. On rail-to-rail 100 ps edges the delay
is at most 255 ps, at slow. On 0.6 V edges of 100 ps the delay misses the 300 ps at slow (399 ps),
at slow with bcs passives (364 ps) and at ss, 1.14 V, -40 C (437 ps with wcs passives, 410 ps with
bcs), and meets it elsewhere, with 276 ps at typ the longest. Four attempts at a faster receiver
in scratch copies gave 369 ps at best, and the design note on the receiver delay on 0.6 V fast edges gives
the cause. The receiver is unchanged, and the miss stands in the pending list.

### 3.2 Detector

The detector bench finds the flip of the decision by sweeps and bisections of the divided edge
against the reference edge, once with the latch holding an early decision and once a late one. It
then runs three decisions (divided edge 30 ps early, 30 ps late, 30 ps early) and reads late 3 ns
after each reference rise. The offset is the mean of the two flips and the hysteresis their
difference, both at the detector's pins. Invalid counts the decisions in the sweeps that were not
at a clean level at 3 ns. The harder case of ss with bcs passives is -40 C (largest offset), and
that of ff with wcs passives is 1.14 V and -40 C (latest valid decision).

| Condition | Offset (ps) | Hysteresis (ps) | Invalid | Decisions | Retiming edge (ns) | late valid (ns) | Power (µW) | Run | Source |
|---|---|---|---|---|---|---|---|---|---|
| plan | within ± 3 | | 0 | early, late, early | | ≤ 3 | ≤ 300 | | |
| typ (tt, 1.2 V, 27 C, typ) | -1.06 | 0.019 | 0 | early, late, early | 1.60 | 1.79 | 12.1 | `bbpd tt 1.2 27 typ typ`, 06:10 | schematic |
| slow (ss, 1.14 V, 105 C, wcs) | -1.57 | 0.018 | 0 | early, late, early | 2.03 | 2.30 | 11.1 | `bbpd ss 1.14 105 wcs slow`, 06:01 | schematic |
| fast (ff, 1.26 V, -40 C, bcs) | -0.54 | 0.018 | 0 | early, late, early | 1.25 | 1.38 | 13.4 | `bbpd ff 1.26 -40 bcs fast`, 05:38 | schematic |
| slow and cold (ss, 1.14 V, -40 C, wcs) | -2.67 | 0.003 | 0 | early, late, early | 2.21 | 2.47 | 10.9 | `bbpd ss 1.14 -40 wcs ss_cold_wcs`, 05:54 | schematic |
| fast and hot (ff, 1.14 V, 105 C, bcs) | -0.53 | 0.024 | 0 | early, late, early | 1.28 | 1.46 | 11.5 | `bbpd ff 1.14 105 bcs ff_hot_bcs`, 05:45 | schematic |
| slow with fast passives (ss, 1.14 V, 105 C, bcs) | -1.65 | 0.018 | 0 | early, late, early | 1.52 | 1.78 | 10.3 | `bbpd ss 1.14 105 bcs ss_hot_bcs`, 05:55 | schematic |
| slow with fast passives (ss, 1.14 V, -40 C, bcs) | -2.73 | 0.003 | 0 | early, late, early | 1.65 | 1.90 | 10.2 | `bbpd ss 1.14 -40 bcs ss_cold_bcs`, 06:10 | schematic |
| fast with slow passives (ff, 1.14 V, 105 C, wcs) | -0.49 | 0.023 | 0 | early, late, early | 1.76 | 1.94 | 12.5 | `bbpd ff 1.14 105 wcs ff_hot_wcs`, 06:24 | schematic |
| fast with slow passives (ff, 1.14 V, -40 C, wcs) | -0.77 | 0.020 | 0 | early, late, early | 1.80 | 1.97 | 11.5 | `bbpd ff 1.14 -40 wcs ff_cold_wcs`, 06:31 | schematic |

Every figure meets the plan. The offset is largest when slow and cold, at -2.73 ps against the
plan's 3 ps. The bench has no noise, so it gives no aperture sigma, and that budget is not checked
here. These runs were made after the receiver's mend, which is in the reference path of the bench.
The runs before the mend at typ, slow, slow and cold and fast and hot gave offsets within 0.03 ps
of those in the table.

### 3.3 Divider

The divider bench restarts three dividers from run, one at 800 MHz with N = 20 and two at 1.2 GHz
with N = 16 and N = 24, and reads the first div_clk rise, the ratio, the delay from an osc rise to
div_clk and the duty. The power is that of the 800 MHz divider. The harder case of ss with bcs
passives is 105 C (longest delay), and that of ff with wcs passives is 1.26 V and 105 C (most power).

| Condition | Restart and ratio exact | Delay (ps) | Duty (%) | Power (mW) | Run | Source |
|---|---|---|---|---|---|---|
| plan | at N = 16, 20, 24 | | 40 to 60 | ≤ 2 | | |
| typ (tt, 1.2 V, 27 C, typ) | yes | 206 to 208 | 50.0 to 58.4 | 0.124 | `divider tt 1.2 27 typ typ`, 05:00 | schematic |
| slow (ss, 1.14 V, 105 C, wcs) | yes | 288 to 289 | 50.0 to 58.4 | 0.107 | `divider ss 1.14 105 wcs slow`, 05:24 | schematic |
| fast (ff, 1.26 V, -40 C, bcs) | yes | 153 to 154 | 50.0 to 58.3 | 0.148 | `divider ff 1.26 -40 bcs fast`, 05:46 | schematic |
| slow and cold (ss, 1.14 V, -40 C, wcs) | yes | 281 to 281 | 50.0 to 58.3 | 0.105 | `divider ss 1.14 -40 wcs ss_cold_wcs`, 05:09 | schematic |
| fast and hot (ff, 1.14 V, 105 C, bcs) | yes | 192 to 194 | 50.0 to 58.4 | 0.125 | `divider ff 1.14 105 bcs ff_hot_bcs`, 05:16 | schematic |
| slow with fast passives (ss, 1.14 V, 105 C, bcs) | yes | 288 to 289 | 50.0 to 58.4 | 0.107 | `divider ss 1.14 105 bcs ss_hot_bcs`, 06:03 | schematic |
| slow with fast passives (ss, 1.14 V, -40 C, bcs) | yes | 281 to 281 | 50.0 to 58.3 | 0.105 | `divider ss 1.14 -40 bcs ss_cold_bcs`, 06:18 | schematic |
| fast with slow passives (ff, 1.26 V, 105 C, wcs) | yes | 163 to 163 | 50.0 to 58.4 | 0.161 | `divider ff 1.26 105 wcs ff_hot_wcs`, 06:26 | schematic |
| fast with slow passives (ff, 1.26 V, -40 C, wcs) | yes | 154 to 154 | 50.0 to 58.3 | 0.148 | `divider ff 1.26 -40 wcs ff_cold_wcs`, 06:33 | schematic |

The divider works to 1.2 GHz at every condition, including slow and the slow crossings, and its
first div_clk rise comes after exactly N osc rises. The duty of 58 % at N = 24 lies inside the
plan's 40 to 60 %.

### 3.4 Clock driver

The clock driver bench drives a 50 % ring copy through the DCO's output stage into the driver and
its 200 fF PHY load, and reads the duty error against osc, the 10 to 90 % edges, the delay and the
power at 800 MHz. The harder case of ss with bcs passives is 105 C (slowest edges), and that of ff
with wcs passives is 1.26 V and 105 C (most power).

| Condition | Duty error (%) | Rise (ps) | Fall (ps) | Delay (ps) | Power (mW) | Run | Source |
|---|---|---|---|---|---|---|---|
| plan | within ± 1.5 | ≤ 80 | ≤ 80 | | ≤ 1.5 | | |
| typ (tt, 1.2 V, 27 C, typ) | -0.25 | 49.9 | 49.2 | 202 | 0.509 | `clk_buf tt 1.2 27 typ typ`, 06:44 | schematic |
| slow (ss, 1.14 V, 105 C, wcs) | -0.43 | 72.2 | 72.4 | 284 | 0.472 | `clk_buf ss 1.14 105 wcs slow`, 05:38 | schematic |
| fast (ff, 1.26 V, -40 C, bcs) | -0.16 | 34.6 | 34.8 | 148 | 0.549 | `clk_buf ff 1.26 -40 bcs fast`, 05:54 | schematic |
| slow and cold (ss, 1.14 V, -40 C, wcs) | -0.52 | 63.9 | 64.7 | 274 | 0.475 | `clk_buf ss 1.14 -40 wcs ss_cold_wcs`, 05:16 | schematic |
| fast and hot (ff, 1.14 V, 105 C, bcs) | -0.17 | 45.8 | 47.3 | 185 | 0.451 | `clk_buf ff 1.14 105 bcs ff_hot_bcs`, 05:24 | schematic |
| slow with fast passives (ss, 1.14 V, 105 C, bcs) | -0.48 | 64.6 | 64.8 | 279 | 0.430 | `clk_buf ss 1.14 105 bcs ss_hot_bcs`, 06:10 | schematic |
| slow with fast passives (ss, 1.14 V, -40 C, bcs) | -0.57 | 57.1 | 57.9 | 270 | 0.432 | `clk_buf ss 1.14 -40 bcs ss_cold_bcs`, 06:23 | schematic |
| fast with slow passives (ff, 1.26 V, 105 C, wcs) | -0.12 | 44.3 | 46.1 | 161 | 0.607 | `clk_buf ff 1.26 105 wcs ff_hot_wcs`, 06:31 | schematic |
| fast with slow passives (ff, 1.26 V, -40 C, wcs) | -0.14 | 38.3 | 38.7 | 151 | 0.600 | `clk_buf ff 1.26 -40 wcs ff_cold_wcs`, 06:39 | schematic |

Every figure meets the plan, with 72.4 ps for the slowest edge at slow and 0.61 mW at most.

## 4. Mends

### 4.1 Receiver hysteresis when fast and hot

With feedback devices of a fifth of the input stack, the receiver gave 80 mV of hysteresis at ff,
1.14 V, 105 C with bcs passives (`ref_rx ff 1.14 105 bcs ff_hot_bcs`, 05:22), against 136 mV at typ
(04:58) and 207 mV when slow and cold (05:14). The feedback devices are now three tenths of the
input stack, which gives 123 mV there. The design note on the receiver hysteresis when fast and
hot gives the cause. The receiver bench was rerun after the mend at the sign-off corners and at
every crossing on 2026-12-22, and again on 2026-12-23 with the case of 0.6 V on 100 ps edges
added, and those later runs are the rows of section 3.1. No sign-off bench runs at a crossing
or measures the receiver's hysteresis, so the case is held by no row and stands in the pending
list with its figure, as does the detector's offset when slow and cold.

The loop bench, whose reference passes through the receiver, was rerun after the mend at typ alone
(`signoff sim signoff/fretick.toml loop --corner typ`, started 06:46, schematic). It gave a lock
time of 22 cycles, 29 cycles from fast codes with the divided edge late, 5.84 ps of cycle-to-cycle
jitter and 3.10 mW, as in the sign-off run of 02:05. Its slow and fast corners were not rerun.
