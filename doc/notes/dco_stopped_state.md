<!-- ---------------------------------------------------------------------------
dco_stopped_state.md    stopped ring and standby nodes held at one level
---------------------------------------------------------------------------- -->
# Stopped ring and standby nodes held at one level

## 1. Failure

The standby, wake and replica benches read other figures from Newton's operating point than from a
200 ns transient from zero. At typ standby_current read 22.7 against 2.61 uA, restart_residual at N
= 16, fine 1 read 12.0 against 33.3 ps and wake_residual −3.3 against −15.4 ps (design review,
finding N1; Open items in detail, section 13). A standby of microseconds settles to the leakage
balance, which the transient from zero does not reach, so no bench showed the state that the chip
keeps.

## 2. Cause

While run = 0 the ring is stopped with ring1 held high, ring2 low and ring3 high, but several nodes
were driven by nothing.

- In the DCO, the leg nodes between an input that is off and an enable that is off: up1_* (between
  ring1 and vdd), up2_* (between ring2 and vdd) and down3_* (between ring3 and vss) of every coarse
  bit that is off. In standby every leg is off, so ring2, ring3, ring1_pull and every leg node
  floated, and ring2 drives the output stage and stage 3.
- In the replica, the same p leg nodes of its stage 2 copy and its ring1_pull in standby. Its p
  enable lines of the bits that are on pass bias_p through an n device alone, so in standby they
  rose to about 0.83 V only and crept up by leakage.
- In the dither gate, waiting holds sync_clock high while stopped, so the three synchroniser flops
  evaluate and keep their first and second stages by charge. One second stage sat at 0.86 V at
  Newton's operating point at typ.
- In the divider, mod2 of cell 2, whose clock (state1) is held low, sat at 0.89 V at Newton's
  operating point; the load state that the divider's notes give has it low.
- In the detector, the retiming flop's output stage floats while late_clk is low, which it is at
  Newton's operating point with ref_clk low. flop_q_b sat at 0.86 V at fast and the output inverter
  behind it conducted, so Newton's standby current read 1.85 uA against 0.14 uA after the running
  ring (standby bench at fast, started 02:23 UTC, schematic).

The levels at Newton's operating point above are from the standby bench at typ started 02:02 UTC,
and the replica's 0.83 V from a copy of the standby deck at typ run to 110 ns after the ring stopped
(started 02:08 UTC), both schematic and on 2026-12-24.

## 3. Fix

Each of those nodes now has a level that it also has in the running ring, set by devices of the
kit's smallest width (0.15 um, 0.3 um on ring2 and ring1_pull) that are off while the ring runs, and
the detector's retiming output by a weak keeper, as its latches have.

| Block | Nodes | Held by | Gate |
|---|---|---|---|
| dco | up1_base, up1_bit0 to 3, up2_base, up2_bit0 to 3 | p device to vdd | go (low while stopped) |
| dco | down3_base, down3_bit0 to 3 | n device to vss | stop (run inverted) |
| dco | ring3 | p device to vdd | go |
| dco | ring2, ring1_pull | n device to vss, 0.3 um | pd |
| restart_replica | up2_base, up2_bit0 to 3 | p device to vdd | go, as the DCO's |
| restart_replica | ring2, ring1_pull | n device to vss, 0.15 um, half the DCO's | pd |
| restart_replica | enable_p0 to 3 | p device to vdd | pd inverted |
| dither_gate | sync1_first to sync3_first | n device to vss | stop |
| dither_gate | sync1_second to sync3_second | p device to vdd | run |
| divider | mod2 | n device to vss | stop |
| bbpd | flop_q_b | weak keeper from late, 0.15/1 um | none |

The other leg nodes follow a held ring node through an input that is on. The synchronisers are set
with each first stage low and each second stage high, which no device of the flop opposes whatever
the level of load, so all three outputs sit low while stopped. After a restart that shows one toggle
in the first osc cycles, which opens the code latches on a code that has not changed, long before
the first fall of ref_clk can change it. The replica's copies of the DCO's stage 2 holds are not
halved, since they are already the kit's smallest device.

The standby, wake and replica benches now start from Newton's operating point, with ngspice's own
gmin stepping where Newton alone does not converge, and no transient from zero. The standby bench
starts in standby, wakes, runs the ring, and enters standby again as the chip does, and it prints
the static standby current after the running ring less that at Newton's operating point as
standby_state, held to ± 0.2 uA (1 % of the standby row's limit) by a project row.

## 4. Figures

The figures before come from the CI run started 2026-12-23 18:31 UTC at 1ea227c (transient from
zero); those after from `signoff sim` runs of one bench at one corner on 2026-12-24, each from
Newton's operating point, schematic, with their start times below. The wake runs at typ, slow and
fast and the standby run at typ started before the detector's keeper was added, which changes only
the detector's retiming output; no figure of the wake bench reads it, and at typ it moves only
Newton's standby current, by less than at fast.

| Figure | | typ | slow | fast | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|
| standby_current, uA | before | 2.61 | 2.43 | 5.72 | 2.41 | 5.79 |
| standby_current, uA | after | 2.49 | 2.46 | 2.55 | 2.45 | 2.61 |
| standby_state, uA | after | 0.034 | 0.100 | 0.076 | 0.104 | 0.072 |
| bias_wake, ns | before | 5.46 | 6.59 | 4.77 | 6.31 | 5.30 |
| bias_wake, ns | after | 5.42 | 6.59 | 4.65 | 6.29 | 5.15 |
| bias_ripple, % | before | 0.023 | 0.014 | 0.047 | 0.012 | 0.053 |
| bias_ripple, % | after | 0.024 | 0.013 | 0.046 | 0.012 | 0.053 |
| wake_residual, ps | before | −15.4 | −23.9 | −11.6 | −24.6 | −16.0 |
| wake_residual, ps | after | −13.8 | −22.5 | −13.8 | −23.1 | −21.9 |
| restart_residual, worst of 9, ps | before | 33.3 | −33.9 | 37.5 | −33.1 | −37.6 |
| restart_residual, worst of 9, ps | after | −16.9 | −29.9 | −18.7 | −29.2 | −35.8 |

The runs started at these times (UTC, 2026-12-24):

| Bench | typ | slow | fast | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| standby | 02:13 | 03:44 | 02:42 | 03:10 | 03:27 |
| wake | 02:13 | 02:18 | 02:26 | 03:10 | 03:27 |
| replica | 02:46 | 02:58 | 03:16 | 03:33 | 03:51 |

Their processor time in seconds (user time of the run, or ngspice's analysis time where the run was
not timed) was:

| Bench | typ | slow | fast | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| standby | 186.353 | 249.99 | 253.43 | 234.59 | 234.21 |
| wake | 283.507 | 303.38 | 347.21 | 372.31 | 373.97 |
| replica | 1178.22 | 1193.44 | 1170.67 | 1235.49 | 1299.01 |

At Newton's operating point in standby the analog current was 1.85 uA at fast before the detector's
keeper (standby bench at fast, started 02:23 UTC) and 0.065 uA after it (started 02:42 UTC). At slow
the static current after the running ring fell from 0.260 to 0.210 uA between 110 and 410 ns after
the ring stopped, towards Newton's 0.162 uA, in a copy of the standby deck that stayed in standby,
before the detector's keeper (started 02:20 UTC, schematic), so what standby_state reads at the hot
corners is leakage still settling, not another state. A single sample of the supply current swung by
about ±5 uA from one time point to the next at typ, the trap's ringing on the 0 Ω supply (copy of
the standby deck at typ, started 02:08 UTC), which is why the static current is a mean over 10 ns.

The added drains load the ring by 0.28 fF on ring2 and ring1_pull (0.3 um n device) and 0.13 fF on
ring3 (0.15 um p device), and ring1 by nothing, from an ac run of each device alone at typ with its
drain at 0.6 V (started 02:42 UTC, model). The DCO's band ends at typ moved as the table below gives
(dco_bands at typ, band ends only, schematic; before on a copy of the commit before these changes).

| Band ends, typ | before (02:04 UTC) | after (03:45 UTC) | change |
|---|---|---|---|
| fmin, MHz | 614.97 | 614.70 | −0.04 % |
| fmax, MHz | 1265.16 | 1263.93 | −0.10 % |
| f_fixed, MHz | 970.15 | 969.50 | −0.07 % |
| overlap_min, % | 33.45 | 33.34 | |
