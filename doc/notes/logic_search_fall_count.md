<!-- ---------------------------------------------------------------------------
logic_search_fall_count.md    fast trial read as slow in the band search
---------------------------------------------------------------------------- -->
# Fast trial read as slow in the band search

In the relock sweep (model/tune/run_relock.py, model), every case with the lock code at fine 55 and
a restart mismatch of −40 ps ended its band search at fine 28, 3.6 % fast, and never locked. The
first fine step, fine 32 in a 16-cycle window, was 3 % fast and was read as slow.

The search counted divided rises up to half a reference cycle after the window's last rise, and
where that count equalled the window it took the detector's decision at that rise. The detector
sees div_clk high only for the divided clock's high time after its rise, about 12.1 ns at that
code, while the count left edges from 12.5 ns early to the detector's own replica delay of 1 ns
late to it. An edge 11 to 12.5 ns early was therefore read as late, and a wrong decision on the
first fine bit cannot be undone by the bits after it.

The search now counts divided falls instead, up to the same instant, and a count of at least the
window is fast. The fall of the window's last divided rise is in the count exactly when that rise
came at least half a divided period before the instant, so the decision errs only by the
divider's duty error (0.6 % of a 16-cycle window at 40 % duty) and has no gap. div_clk must then be
low while run is low, as the behavioural divider holds it. The same sweep then gave a worst relock
of 5 cycles over all 135 cases.
