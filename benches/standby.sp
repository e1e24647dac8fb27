Fretick standby current and bias wake
* ----------------------------------------------------------------------------
* standby.sp    analog standby current and DCO bias wake time
* ----------------------------------------------------------------------------

* Newton finds no operating point at ss, 1.14 V, -40 C without a path from
* every node to ground; 1 Tohm leaks about 1 pA, far below any current here.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The six analog blocks share vana, whose current is the analog current. The
* probes have their own source, so that they never count in it.
vana      vdda      0         {vdd}
vdig      vddd      0         {vdd}
vsense    vdd_probe 0         {vdd}

* ----------------------------------------------------------------------------
* Reference through the pad, as in the loop deck
* ----------------------------------------------------------------------------
* 40 MHz with 200 ps edges (10 to 90 %), falling at 14.5 ns and every 25 ns.
vref      ref_src   0         pulse(0 {vdd} 2n 250p 250p 12.25n 25n)
Xsource   ref_src   ref_pad   0         rsil      w=2u     l=13.15u    $ 50 ohm
Xpad      ref_pad   0                   cap_cmim  w=25.8u  l=25.8u     $ 1 pF

* ----------------------------------------------------------------------------
* Logic pins through kit buffers
* ----------------------------------------------------------------------------
* Codes of about 830 MHz at typ (c = 5, f = 32), fraction 0, p = 4 (N = 20).
Xc0       c0        vddd      vddd      0         sg13g2_buf_2
Xc1       c1        0         vddd      0         sg13g2_buf_2
Xc2       c2        vddd      vddd      0         sg13g2_buf_2
Xc3       c3        0         vddd      0         sg13g2_buf_2
Xf0       fine_in0  0         vddd      0         sg13g2_buf_2
Xf1       fine_in1  0         vddd      0         sg13g2_buf_2
Xf2       fine_in2  0         vddd      0         sg13g2_buf_2
Xf3       fine_in3  0         vddd      0         sg13g2_buf_2
Xf4       fine_in4  0         vddd      0         sg13g2_buf_2
Xf5       fine_in5  vddd      vddd      0         sg13g2_buf_2
Xfrac0    frac0     0         vddd      0         sg13g2_buf_2
Xfrac1    frac1     0         vddd      0         sg13g2_buf_2
Xfrac2    frac2     0         vddd      0         sg13g2_buf_2
Xfrac3    frac3     0         vddd      0         sg13g2_buf_2
Xp0       p0        0         vddd      0         sg13g2_buf_2
Xp1       p1        0         vddd      0         sg13g2_buf_2
Xp2       p2        vddd      vddd      0         sg13g2_buf_2
Xp3       p3        0         vddd      0         sg13g2_buf_2
Xload     load      0         vddd      0         sg13g2_buf_2

* The chip's order: standby at the operating point, wake (pd falls after the
* fall of 14.5 ns, run after the next fall), the ring running for half a
* reference cycle from the restart at 52 ns, then standby again (run falls
* and pd rises after the fall of 64.5 ns). The standby current is read once
* the stopped state has settled, and the bias wakes again after the fall of
* 189.5 ns with run low, so that the ring's restart kick stays out of the
* bias settling that is measured. The first decision after a wake is the
* wake bench's.
vpd       pd_src    0         pwl(0 {vdd} 15.4n {vdd} 15.45n 0 65.4n 0 65.45n {vdd} 190.4n {vdd} 190.45n 0)
Xpd_buf   pd        pd_src    vddd      0         sg13g2_buf_2
vrun      run_src   0         pwl(0 0 40.4n 0 40.45n {vdd} 65.4n {vdd} 65.45n 0)
Xrun      run       run_src   vddd      0         sg13g2_buf_2

* ----------------------------------------------------------------------------
* Analog blocks, as in the loop deck
* ----------------------------------------------------------------------------
Xrx       ref_pad   ref_clk   vdda      0         ref_rx
Xbbpd     ref_late  div_clk   late      vdda      0         bbpd
Xrep      ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd rbn rbp ref_late vdda 0 restart_replica
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdda 0 dco
Xdith     osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3 load run
+         f0 f1 f2 f3 f4 f5 dith vdda 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdda 0 divider
Xrealign  realign   0         vddd      0         sg13g2_buf_2
Xbuf      osc       clk_out   vdda      0         clk_buf
Cphy      clk_out   0         200f

* ----------------------------------------------------------------------------
* Leg current probes
* ----------------------------------------------------------------------------
* One coarse unit of each enable, on the bias lines of the DCO and on the
* enable lines of coarse bit 2, the largest bit on. They read the current
* that a leg would carry, held in saturation at vdd/2. The bit lines follow
* the bias through their passes and settle last.
XPn       probe_n   xdco.vbn        0         0         sg13_lv_nmos  w=3u  l=0.26u   $ n enable unit
XPp       probe_p   xdco.vbp        vdd_probe vdd_probe sg13_lv_pmos  w=6u  l=0.26u   $ p enable unit
XPn2      probe_n2  xdco.enable_n2  0         0         sg13_lv_nmos  w=3u  l=0.26u   $ n enable unit, bit 2
XPp2      probe_p2  xdco.enable_p2  vdd_probe vdd_probe sg13_lv_pmos  w=6u  l=0.26u   $ p enable unit, bit 2
vprobe_n  mid_probe probe_n   0
vprobe_p  probe_p   mid_probe 0
vprobe_n2 mid_probe probe_n2  0
vprobe_p2 probe_p2  mid_probe 0
vmid      mid_probe 0         {vdd/2}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Standby current is the mean over two reference cycles from 75 ns after
* the ring stopped, when every held node has settled. Its static part, the
* mean over the 10 ns before a rise with ref_clk low (a single sample
* carries the trap's ringing of about 5 uA), must agree within 0.2 uA with
* the current at the operating point, which is Newton's in standby at time
* zero, because every node of the stopped ring then has one level whatever
* state it stopped in (row standby_state). The wake time runs from the second fall of pd at the
* DCO to the last sample at which any probe lies more than 1 % from its
* settled value, the mean of the last 200 ns. The ripple is the largest
* peak-to-peak of the four probes over those 200 ns, with the ring stopped:
* a start-up that never lets go makes the bias ring there (design review,
* finding M10), which a short stretch can miss.
* A step of 20 ps stopped at a reference edge with a time step too small.
.control
option method=trap
tran 50p 525.4n 0 50p
let mid = 0.5 * v(vdda)[0]
meas tran standby_a avg i(vana) from=140n to=190n
meas tran static_a avg i(vana) from=166n to=176n
let newton_a = i(vana)[0]
meas tran pd_fall when v(pd)=$&mid fall=2
meas tran final_n avg i(vprobe_n) from=325.4n to=525.4n
meas tran swing_n pp i(vprobe_n) from=325.4n to=525.4n
meas tran final_p avg i(vprobe_p) from=325.4n to=525.4n
meas tran swing_p pp i(vprobe_p) from=325.4n to=525.4n
meas tran final_n2 avg i(vprobe_n2) from=325.4n to=525.4n
meas tran swing_n2 pp i(vprobe_n2) from=325.4n to=525.4n
meas tran final_p2 avg i(vprobe_p2) from=325.4n to=525.4n
meas tran swing_p2 pp i(vprobe_p2) from=325.4n to=525.4n
meas tran osc_rises_running trig v(osc) val=$&mid rise=1 targ v(osc) val=$&mid rise=8
let standby_current_ua = -1e6 * standby_a
let standby_newton_ua = -1e6 * newton_a
let standby_static_ua = -1e6 * static_a
let standby_state_ua = standby_static_ua - standby_newton_ua
let settled_n_ua = 1e6 * final_n
let settled_p_ua = 1e6 * final_p
let settled_n2_ua = 1e6 * final_n2
let settled_p2_ua = 1e6 * final_p2
if settled_n_ua < 1
  echo "Error: the n probe carries $&settled_n_ua uA after wake"
end
if settled_p_ua < 1
  echo "Error: the p probe carries $&settled_p_ua uA after wake"
end
if settled_n2_ua < 1
  echo "Error: the bit 2 n probe carries $&settled_n2_ua uA after wake"
end
if settled_p2_ua < 1
  echo "Error: the bit 2 p probe carries $&settled_p2_ua uA after wake"
end
let off_n = abs(i(vprobe_n) / final_n - 1) gt 0.01
let off_p = abs(i(vprobe_p) / final_p - 1) gt 0.01
let off_n2 = abs(i(vprobe_n2) / final_n2 - 1) gt 0.01
let off_p2 = abs(i(vprobe_p2) / final_p2 - 1) gt 0.01
let awake = time gt pd_fall
let late = (off_n + off_p + off_n2 + off_p2 gt 0) * awake * time
let bias_wake_ns = 1e9 * (vecmax(late) - pd_fall)
let ripple_n = 100 * swing_n / final_n
let ripple_p = 100 * swing_p / final_p
let ripple_n2 = 100 * swing_n2 / final_n2
let ripple_p2 = 100 * swing_p2 / final_p2
let leg_ripple_pct = ripple_n
if ripple_p > leg_ripple_pct
  let leg_ripple_pct = ripple_p
end
if ripple_n2 > leg_ripple_pct
  let leg_ripple_pct = ripple_n2
end
if ripple_p2 > leg_ripple_pct
  let leg_ripple_pct = ripple_p2
end
let ring_period_ps = 1e12 * osc_rises_running / 7
echo "standby_current_ua = $&standby_current_ua"
echo "standby_newton_ua = $&standby_newton_ua"
echo "standby_static_ua = $&standby_static_ua"
echo "standby_state_ua = $&standby_state_ua"
echo "bias_wake_ns = $&bias_wake_ns"
echo "leg_ripple_pct = $&leg_ripple_pct"
echo "settled_n_ua = $&settled_n_ua"
echo "settled_p_ua = $&settled_p_ua"
echo "settled_n2_ua = $&settled_n2_ua"
echo "settled_p2_ua = $&settled_p2_ua"
echo "ring_period_ps = $&ring_period_ps"
echo "note: processor time of this run"
rusage time
.endc

.end
