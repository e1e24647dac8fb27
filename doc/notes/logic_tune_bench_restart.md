<!-- ---------------------------------------------------------------------------
logic_tune_bench_restart.md    ring restarted after the end of a run
---------------------------------------------------------------------------- -->
# Ring restarted after the end of a run

The gear-tuning bench reported a cycle-to-cycle step of 0 ps for every run, because it found no
DCO edges inside the last 16 reference cycles.

The reference process checked its enable before the run's end could clear it, so it made one
more rise. At that rise the logic still had run set and the ring was stopped, so the DCO model
started again and overwrote its record of edges.

The enable is now cleared right after the last rise of a run, before the fall at which the ring is
stopped. The bench's lock cycles and period steps now agree with a separate replica of the same
equations to within 1 fs.
