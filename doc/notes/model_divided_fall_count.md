<!-- ---------------------------------------------------------------------------
model_divided_fall_count.md    divided falls counted at the reference's falls
---------------------------------------------------------------------------- -->
# Divided falls counted at the reference's falls

## 1. Failure

With the RTL at commit a4f922c, the model's worst cold start on the synthetic table with a 5 ps
restart error rose from 10.6 to 19.2 µs, at N = 16 and 40 MHz (`python3 model/run_model.py`, run
on 2026-12-22 at 05:55, model). The loop was within a few picoseconds of lock in the tracking gear
from cycle 375, yet the lock detector found lock only at cycle 743, so the trim began 368 cycles
late. Its blocks of 16 windows read divided counts of 15, 16 and 17 in turn.

## 2. Cause

The divided-edge counter now counts falls of div_clk, and its synchroniser samples the count at
falls of ref_clk. In lock a divided rise meets a reference rise, so with a divided clock of 50 %
duty its fall meets the reference's fall, and each sample may or may not hold the latest fall. A
block then counts 16 only where the two samples that bound it fall on the same side, and the
detector needs two such blocks in a row. The model's divider has a duty of exactly 50 %. The
transistor divider is specified at 40 to 60 %, which leaves the same hazard anywhere near the
middle.

## 3. Fix

The logic now keeps a second Gray counter, on the rise of div_clk, with its own two-flop
synchroniser on the fall of ref_clk, and the lock detector takes its count. The band search keeps
its count of falls. In lock the counted rises lie half a reference period from the sample, so every
block of a locked loop counts 16. With the same synthetic table and a 5 ps restart error, the
six cold starts locked in 10.18 to 10.57 µs (`python3 model/run_model.py --cases cold_start,relock`
on the files of `model/synthetic.py` with restart_latency_ps = 5 and divider_delay_ps = 0, run on
2026-12-22 at 14:56 UTC, model).
