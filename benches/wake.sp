Fretick first decision after a wake
* ----------------------------------------------------------------------------
* wake.sp    first detector decision after a wake
* ----------------------------------------------------------------------------

* Newton finds no operating point at ss, 1.14 V, -40 C without a path from
* every node to ground; 1 Tohm leaks about 1 pA, far below any current here.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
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

* Standby at the operating point, then the wake as the logic does it: pd
* falls after the fall of 14.5 ns has passed the receiver, run after the
* next fall, and the ring restarts at the rise of 52 ns, one and a half
* reference cycles after the wake request. That is the earliest order the
* logic allows, so the bias and the replica's lines have the least time. A
* run that rose while ref_clk was still high at the DCO let XMr2 pull the
* DCO's hold node down to 0.89 V, and the restart came 130 ps early.
vpd       pd_src    0         pwl(0 {vdd} 15.4n {vdd} 15.45n 0)
Xpd_buf   pd        pd_src    vddd      0         sg13g2_buf_2
vrun      run_src   0         pwl(0 0 40.4n 0 40.45n {vdd})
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
* The standby bench's probe units stay on the bias lines and the bit 2 enable
* lines, so that the lines carry the same gate load as there. Nothing reads
* them here.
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
* First decision after a wake
* ----------------------------------------------------------------------------
* The detector compares the first divided rise after the restart with the
* ref_late rise of the reference rise one window after the restart, the
* first ref_late rise later than half a window after it. The ring runs at
* the bench's fixed codes, not at N times the reference, so N = 20 periods
* at its settled period stand in for the window, as in the replica bench.
* The replica fires once before the restart, at the rise of 27 ns, and its
* first firing after pd falls is read apart.
* The step is that of the replica bench. Rises 22 to 30 after the restart
* give the settled period, just after the first divided rise. The operating
* point is Newton's, in standby, which every held node of the stopped ring
* makes one state (Newton's and a 200 ns transient from zero gave -3.3 and
* -15.4 ps at typ before those holds, Open items in detail, section 13).
.control
option method=trap
tran 6.25p 110n 0 6.25p
let mid = 0.5 * v(vdda)[0]
meas tran wake_pd when v(pd)=$&mid fall=1
meas tran wake_run when v(run)=$&mid rise=1
meas tran wake_first_rise when v(ref_clk)=$&mid rise=1 td=$&wake_pd
meas tran wake_restart when v(ref_clk)=$&mid rise=1 td=$&wake_run
let wake_window_half = wake_restart + 12.5e-9
meas tran wake_late1 when v(ref_late)=$&mid rise=1 td=$&wake_pd
meas tran wake_late_restart when v(ref_late)=$&mid rise=1 td=$&wake_restart
meas tran wake_late_match when v(ref_late)=$&mid rise=1 td=$&wake_window_half
meas tran wake_divided when v(div_clk)=$&mid rise=1 td=$&wake_restart
meas tran wake_osc when v(osc)=$&mid rise=1
meas tran wake_settled trig v(osc) val=$&mid rise=22 targ v(osc) val=$&mid rise=30
if wake_late1 < wake_first_rise
  echo "Error: ref_late rose before the first reference rise after the wake"
end
let wake_period = wake_settled / 8
let wake_residual_ps = 1e12 * (wake_divided - wake_late_match - (20 * wake_period - 25e-9))
let wake_first_late_ps = 1e12 * (wake_late1 - wake_first_rise)
let wake_restart_late_ps = 1e12 * (wake_late_restart - wake_restart)
let wake_period_ps = 1e12 * wake_period
let wake_latency_ps = 1e12 * (wake_osc - wake_restart)
echo "wake_residual_ps = $&wake_residual_ps"
echo "wake_first_late_ps = $&wake_first_late_ps"
echo "wake_restart_late_ps = $&wake_restart_late_ps"
echo "wake_period_ps = $&wake_period_ps"
echo "wake_latency_ps = $&wake_latency_ps"
echo "note: processor time of this run"
rusage time
.endc

.end
