Fretick detector bench on the loop's own edges
* ----------------------------------------------------------------------------
* bbpd_loop_tb.sp    detector offset on the loop's edges
* ----------------------------------------------------------------------------

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/ref_rx.sp
.include ../../blocks/divider.sp
.include ../../blocks/restart_replica.sp
.include ../../blocks/dco_bias.sp
.include ../../blocks/bbpd.sp

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
* Each pin is driven as in the loop deck. The divider counts N = 20 from a
* ring-like osc at 800 MHz and launches its first div_clk rise N + 1 osc
* rises after run rises, at about 26.7 ns. ref_at moves the reference source, whose 200 ps edge
* is the loop deck's. The detector compares ref_late, the reference through
* the restart replica, with div_clk.
.param period     = 1.25n
.param tstart     = 2n
.param trun       = 0.5n
.param ref_at     = 25n
.param ref_edge   = 200p
.param prev_late  = 0

vosc_gen  osc_gen   0  pulse({vdd} 0 {tstart-period/2} 60p 60p {period/2-60p} {period})
vref_gen  ref_gen   0  pwl(0 0 {ref_at-ref_edge/2} 0 {ref_at+ref_edge/2} {vdd})
vrun_gen  run_gen   0  pwl(0 0 {trun} 0 {trun+50p} {vdd})

* ----------------------------------------------------------------------------
* Reference path as in the loop deck: 50 ohm, pad, receiver, replica
* ----------------------------------------------------------------------------
* ref_clk's loads are the DCO's restart gate, the divider's reference inputs
* and the replica. The replica stands at coarse 8 and its own bias. Its code
* moves its delay, which the calibration takes, and not its output stage.
Xsource   ref_gen  ref_in   0        rsil      w=2u     l=13.15u   $ 50 ohm
Xpad      ref_in   0                 cap_cmim  w=25.8u  l=25.8u    $ 1 pF
Xrx       ref_in   ref_clk  vdd      0         ref_rx
XMrestart hold     ref_clk  0        0   sg13_lv_nmos  w=0.15u  l=0.5u   $ copy of the DCO's XMr2
vc0       c0       0        0        $ coarse 8
vc1       c1       0        0
vc2       c2       0        0
vc3       c3       0        {vdd}
vpd       pd       0        0        $ bias on
Xbias     vbn      vbp      rbn      rbp      pd       vdd      0        dco_bias
Xrep      ref_clk  c0 c1 c2 c3 0 0 0 0 0 {vdd} pd rbn rbp ref_late vdd 0 restart_replica

* ----------------------------------------------------------------------------
* Divided path: ring output stage, divider at N = 20
* ----------------------------------------------------------------------------
* realign is held low, as in the loop deck.
Xosc_r    osc_gen  osc_drv  0        rppd      w=0.5u   l=1.3u     $ 1 kohm, ring-like edge
XMoscp    osc      osc_drv  vdd  vdd sg13_lv_pmos  w=6u    l=0.13u   $ copy of the DCO's output stage
XMoscn    osc      osc_drv  0    0   sg13_lv_nmos  w=3u    l=0.13u   $ copy of the DCO's output stage
Cosc      osc      0        30f      $ dither gate, clock buffer, wire
Xrun      run      run_gen  vdd      0         sg13g2_buf_2
vp0       p0       0        0        $ N = 16 + 4
vp1       p1       0        0
vp2       p2       0        {vdd}
vp3       p3       0        0
vrealign  realign  0        0
Xdiv      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdd 0 divider

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* In the loop late feeds the co-simulation bridge, which loads nothing.
vdd       vdd      0        {vdd}
vdd_pd    vdd_pd   0        {vdd}
Xdut      ref_late div_clk  late     vdd_pd    0        bbpd

.ic v(xdut.raw_late)={prev_late*vdd} v(xdut.raw_early)={vdd-prev_late*vdd}
* The replica's restart latch has no single operating point. Its armed
* state is set, else it fires once from the operating point and the
* detector takes a decision before the one timed.
.ic v(xrep.hold)={vdd} v(xrep.go)=0 v(xrep.retime)={vdd} v(ref_late)=0

* ----------------------------------------------------------------------------
* Levels and calibration
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

op
let level = v(vdd)
set supply = "$&level"
let level = 0.5 * v(vdd)
set mid = "$&level"
let level = 0.1 * v(vdd)
set low10 = "$&level"
let level = 0.9 * v(vdd)
set high90 = "$&level"
let level = 0.2 * v(vdd)
set low20 = "$&level"
let level = 0.8 * v(vdd)
set high80 = "$&level"
destroy all

* the divided rise and the reference's delay to ref_late, for the goals
let t_div0   = -1
let ref_delay = -1
let low_goal = 0
let high_goal = 0
let goal = 0
let at = 0
let decision = -1
alterparam ref_at = 40n
reset
tran 5p 30n 0 5p
meas tran t_div_cal when v(div_clk)=$mid rise=1
let t_div0 = t_div_cal
destroy all
alterparam ref_at = 8n
reset
tran 5p 12n 0 5p
meas tran t_ref_cal when v(ref_late)=$mid td=5n rise=1
let ref_delay = t_ref_cal - 8e-9
destroy all
echo "calibration: t_div $&t_div0 ref_delay $&ref_delay"
if t_div0 < 0 or ref_delay < 0
  echo "error: calibrating run found no edge"
end

* ----------------------------------------------------------------------------
* Flip bisection, one transient a decision
* ----------------------------------------------------------------------------
* For each latch history, 10 decisions: the two ends at -20 and +20 ps,
* then 8 halvings to 0.16 ps. A record holds the history, ok (every measure
* found), the pins' vdd/2 difference, late 3 ns after the reference rise,
* each chain's delay from its pin to its compared ramp and the pins' 20-80 %
* edges, all read by measure/detector.py. A failed measure stays at -1 and
* clears ok, and the reader rejects the record.
let prior = 0
while prior < 2
  alterparam prev_late = $&prior
  let low_goal = -20e-12
  let high_goal = 20e-12
  let n = 0
  while n < 10
    let goal = (low_goal + high_goal) / 2
    if n = 0
      let goal = low_goal
    end
    if n = 1
      let goal = high_goal
    end
    let at = t_div0 - goal - ref_delay
    alterparam ref_at = $&at
    reset
    let t_ref = -1
    let t_div = -1
    let late_v = -1
    let t_rc = -1
    let t_dc = -1
    let r20 = -1
    let r80 = -1
    let d20 = -1
    let d80 = -1
    tran 1p 31n 0 1p
    meas tran t_ref when v(ref_late)=$mid td=5n rise=1
    meas tran t_div when v(div_clk)=$mid rise=1
    meas tran t_rc when v(xdut.ref_cmp)=$mid td=5n fall=1
    meas tran t_dc when v(xdut.div_cmp)=$mid td=5n fall=1
    meas tran r20 when v(ref_late)=$low20 td=5n rise=1
    meas tran r80 when v(ref_late)=$high80 td=5n rise=1
    meas tran d20 when v(div_clk)=$low20 rise=1
    meas tran d80 when v(div_clk)=$high80 rise=1
    let t_read = t_ref + 3e-9
    meas tran late_v find v(late) at=$&t_read
    let decision = -1
    if late_v > $high90
      let decision = 1
    end
    if late_v < $low10
      let decision = 0
    end
    let ok = (late_v gt -0.5) and (t_ref gt 0) and (t_div gt 0) and (t_rc gt 0) and (t_dc gt 0) and (r20 gt 0) and (r80 gt 0) and (d20 gt 0) and (d80 gt 0)
    let seen = t_div - t_ref
    let ref_chain = t_rc - t_ref
    let div_chain = t_dc - t_div
    let ref_edge = r80 - r20
    let div_edge = d80 - d20
    echo "record: $&prior $&ok $&seen $&late_v $&ref_chain $&div_chain $&ref_edge $&div_edge"
    if n > 1
      if decision = 0
        let low_goal = goal
      else
        let high_goal = goal
      end
    end
    destroy all
    let n = n + 1
  end
  let prior = prior + 1
end
echo "vdd = $supply"
.endc

.end
