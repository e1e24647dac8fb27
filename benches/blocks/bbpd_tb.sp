Fretick bang-bang detector bench
* ----------------------------------------------------------------------------
* bbpd_tb.sp    bang-bang detector offset and timing bench
* ----------------------------------------------------------------------------

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/ref_rx.sp
.include ../../blocks/bbpd.sp

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
* skew moves the first divided edge; the second and third come 60 ps
* later and on time against their reference edges, so a functional run with
* the first edge 30 ps early sees early, late, early.
.param period     = 25n
.param skew       = 0
.param prev_late  = 0
.param delay_div  = {2.2n + skew}
.param edge       = 40p
.param d1 = {delay_div}
.param d2 = {delay_div + period + 60p}
.param d3 = {delay_div + 2*period}

vref_gen  ref_gen   0  pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
vdiv_gen  div_gen   0  pwl(0 {vdd}
+                          {d1-edge/2} {vdd} {d1+edge/2} 0 {d1+10n} 0 {d1+10n+edge} {vdd}
+                          {d2-edge/2} {vdd} {d2+edge/2} 0 {d2+10n} 0 {d2+10n+edge} {vdd}
+                          {d3-edge/2} {vdd} {d3+edge/2} 0 {d3+10n} 0 {d3+10n+edge} {vdd})

* ----------------------------------------------------------------------------
* Reference path: generator, pad, receiver
* ----------------------------------------------------------------------------
Xsource   ref_gen  ref_in   0        rsil      w=2u     l=13.15u   $ 50 ohm
Xpad      ref_in   0                 cap_cmim  w=25.8u  l=25.8u    $ 1 pF
Xrx       ref_in   ref_clk  vdd      0         ref_rx
Xrestart  restart  ref_clk  vdd      0         sg13g2_inv_1        $ dco restart flop clock pin
Cw1       ref_clk  0        20f      $ wire estimate

* ----------------------------------------------------------------------------
* Divided path: the divider's output inverter
* ----------------------------------------------------------------------------
Xdivout   div_clk  div_gen  vdd      0         sg13g2_inv_1
Cw2       div_clk  0        10f      $ wire estimate

* ----------------------------------------------------------------------------
* Detector and the logic's input
* ----------------------------------------------------------------------------
vpd       vdd_pd   0        {vdd}
vdd       vdd      0        {vdd}
Xdut      ref_clk  div_clk  late     vdd_pd    0        bbpd
Cw3       late     0        5f       $ wire estimate

* The latch starts from the decision of an earlier cycle, set by prev_late.
.ic v(xdut.raw_late)={prev_late*vdd} v(xdut.raw_early)={vdd-prev_late*vdd}

* ----------------------------------------------------------------------------
* Offset sweep and functional run
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

* levels
op
let level = v(vdd)
set supply = "$&level"
let level = 0.5 * v(vdd)
set mid = "$&level"
let level = 0.1 * v(vdd)
set low10 = "$&level"
let level = 0.9 * v(vdd)
set high90 = "$&level"
destroy all

* one decision at a time difference dt_goal (seconds)
* dt_seen is the difference measured at the pins, decision is 1 for late,
* 0 for early and -1 when late is not at a clean level 3 ns after the rise.
* resolve is the time from the reference rise until the sense amplifier's
* outputs are apart by vdd/2.
let offset_map = 0
let dt_goal    = 0
let dt_seen    = 0
let decision   = -1
let resolve    = -1
let t_ref      = -1
let t_div      = -1
let late_v     = -1
let t_spread   = -1
let invalid    = 0
let flips      = 0
let previous   = -1
let flip_early = 0
let flip_late  = 0
let offset_early_ps = 0
let offset_late_ps  = 0

* calibrate the source delay against the measured time difference
alterparam skew = 0
reset
tran 1p 3n
meas tran t_ref when v(ref_clk)=$mid rise=1
meas tran t_div when v(div_clk)=$mid rise=1
let offset_map = t_div - t_ref
destroy all

* coarse sweep, 5 ps steps
let last_early = -1
let first_late = -1
let dt_goal = -20e-12
let n = 0
while n < 9
  let skew = dt_goal - offset_map
  alterparam skew = $&skew
  reset
  let t_ref = -1
  let t_div = -1
  let late_v = -1
  let t_spread = -1
  tran 1p 5.4n
  meas tran t_ref when v(ref_clk)=$mid rise=1
  meas tran t_div when v(div_clk)=$mid rise=1
  let spread = abs(v(xdut.out_p) - v(xdut.out_n))
  meas tran t_spread when spread=$mid rise=1
  let t_check = t_ref + 3e-9
  meas tran late_v find v(late) at=$&t_check
  let dt_seen = t_div - t_ref
  let resolve = t_spread - t_ref
  let decision = -1
  if late_v > $high90
    let decision = 1
  end
  if late_v < $low10
    let decision = 0
  end
  if t_ref < 0 or t_div < 0 or t_spread < 0 or late_v < 0
    let decision = -1
  end
  let dt_ps = dt_seen * 1e12
  let resolve_ps = resolve * 1e12
  echo "coarse: $&dt_ps ps decision $&decision resolve $&resolve_ps ps"
  if decision = 0
    let last_early = dt_seen
  end
  if decision = 1 and first_late < -0.5
    let first_late = dt_seen
  end
  if decision < 0
    let invalid = invalid + 1
  end
  destroy all
  let dt_goal = dt_goal + 5e-12
  let n = n + 1
end

* fine sweep, 0.5 ps steps about the coarse flip
let centre = (last_early + first_late) / 2
let last_early = -1
let first_late = -1
let dt_goal = centre - 5e-12
let n = 0
while n < 21
  let skew = dt_goal - offset_map
  alterparam skew = $&skew
  reset
  let t_ref = -1
  let t_div = -1
  let late_v = -1
  let t_spread = -1
  tran 1p 5.4n
  meas tran t_ref when v(ref_clk)=$mid rise=1
  meas tran t_div when v(div_clk)=$mid rise=1
  let spread = abs(v(xdut.out_p) - v(xdut.out_n))
  meas tran t_spread when spread=$mid rise=1
  let t_check = t_ref + 3e-9
  meas tran late_v find v(late) at=$&t_check
  let dt_seen = t_div - t_ref
  let resolve = t_spread - t_ref
  let decision = -1
  if late_v > $high90
    let decision = 1
  end
  if late_v < $low10
    let decision = 0
  end
  if t_ref < 0 or t_div < 0 or t_spread < 0 or late_v < 0
    let decision = -1
  end
  let dt_ps = dt_seen * 1e12
  let resolve_ps = resolve * 1e12
  echo "fine: $&dt_ps ps decision $&decision resolve $&resolve_ps ps"
  if decision = 0
    let last_early = dt_goal
  end
  if decision = 1 and first_late < -0.5
    let first_late = dt_goal
  end
  if decision < 0
    let invalid = invalid + 1
  end
  if previous > -0.5 and decision > -0.5 and decision <> previous
    let flips = flips + 1
  end
  let previous = decision
  destroy all
  let dt_goal = dt_goal + 0.5e-12
  let n = n + 1
end

* bisection of the flip
let low_goal  = last_early
let high_goal = first_late
let resolve_max = 0
let n = 0
while n < 12
  let dt_goal = (low_goal + high_goal) / 2
  let skew = dt_goal - offset_map
  alterparam skew = $&skew
  reset
  let t_ref = -1
  let t_div = -1
  let late_v = -1
  let t_spread = -1
  tran 1p 5.4n
  meas tran t_ref when v(ref_clk)=$mid rise=1
  meas tran t_div when v(div_clk)=$mid rise=1
  let spread = abs(v(xdut.out_p) - v(xdut.out_n))
  meas tran t_spread when spread=$mid rise=1
  let t_check = t_ref + 3e-9
  meas tran late_v find v(late) at=$&t_check
  let dt_seen = t_div - t_ref
  let resolve = t_spread - t_ref
  let decision = -1
  if late_v > $high90
    let decision = 1
  end
  if late_v < $low10
    let decision = 0
  end
  if t_ref < 0 or t_div < 0 or t_spread < 0 or late_v < 0
    let decision = -1
  end
  let dt_ps = dt_seen * 1e12
  let resolve_ps = resolve * 1e12
  echo "bisect: $&dt_ps ps decision $&decision resolve $&resolve_ps ps"
  if decision = 0
    let low_goal = dt_goal
  end
  if decision = 1
    let high_goal = dt_goal
  end
  if decision < 0
    let invalid = invalid + 1
    let high_goal = dt_goal
  end
  if resolve > resolve_max
    let resolve_max = resolve
  end
  destroy all
  let n = n + 1
end

let flip_early = (low_goal + high_goal) / 2
let bracket_fs = (high_goal - low_goal) * 1e15

* bisection again with the latch holding a late decision, 3 ps either side
let low_goal  = flip_early - 3e-12
let high_goal = flip_early + 3e-12
alterparam prev_late = 1
let n = 0
while n < 14
  let dt_goal = (low_goal + high_goal) / 2
  let skew = dt_goal - offset_map
  alterparam skew = $&skew
  reset
  let t_ref = -1
  let late_v = -1
  tran 1p 5.4n
  meas tran t_ref when v(ref_clk)=$mid rise=1
  let t_check = t_ref + 3e-9
  meas tran late_v find v(late) at=$&t_check
  let decision = -1
  if late_v > $high90
    let decision = 1
  end
  if late_v < $low10
    let decision = 0
  end
  if t_ref < 0 or late_v < 0
    let decision = -1
  end
  if decision = 0
    let low_goal = dt_goal
  end
  if decision = 1
    let high_goal = dt_goal
  end
  if decision < 0
    let invalid = invalid + 1
    let high_goal = dt_goal
  end
  destroy all
  let n = n + 1
end
let flip_late = (low_goal + high_goal) / 2
alterparam prev_late = 0

* The map from source delay to pin time difference is fixed, so each flip
* is converted by one measured run at it.
let skew = flip_early - offset_map
alterparam skew = $&skew
reset
let t_ref = -1
let t_div = -1
tran 1p 3n
meas tran t_ref when v(ref_clk)=$mid rise=1
meas tran t_div when v(div_clk)=$mid rise=1
let offset_early_ps = (t_div - t_ref) * 1e12
destroy all
let skew = flip_late - offset_map
alterparam skew = $&skew
reset
let t_ref = -1
let t_div = -1
tran 1p 3n
meas tran t_ref when v(ref_clk)=$mid rise=1
meas tran t_div when v(div_clk)=$mid rise=1
let offset_late_ps = (t_div - t_ref) * 1e12
destroy all
let offset_ps = (offset_early_ps + offset_late_ps) / 2
let hysteresis_ps = offset_late_ps - offset_early_ps
let resolve_max_ps = resolve_max * 1e12
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "offset_early_ps = $&offset_early_ps"
echo "offset_late_ps = $&offset_late_ps"
echo "bracket_fs = $&bracket_fs"
echo "resolve_max_ps = $&resolve_max_ps"
echo "flips = $&flips"
echo "invalid = $&invalid"

* ----------------------------------------------------------------------------
* functional run: early, late, early at 30 ps, 40 MHz
* ----------------------------------------------------------------------------
let skew = -30e-12 - offset_map
alterparam skew = $&skew
reset
tran 5p 78n
let t_rise1 = -1
let t_rise2 = -1
let t_rise3 = -1
meas tran t_rise1 when v(ref_clk)=$mid rise=1
meas tran t_rise2 when v(ref_clk)=$mid rise=2
meas tran t_rise3 when v(ref_clk)=$mid rise=3
let t_check1 = t_rise1 + 3e-9
let t_check2 = t_rise2 + 3e-9
let t_check3 = t_rise3 + 3e-9
let t_hold2  = t_rise3 - 0.1e-9
meas tran late1 find v(late) at=$&t_check1
meas tran late2 find v(late) at=$&t_check2
meas tran late3 find v(late) at=$&t_check3
meas tran late_hold2 find v(late) at=$&t_hold2
meas tran valid_rise trig v(ref_clk) val=$mid rise=2 targ v(late) val=$high90 rise=last
meas tran valid_fall trig v(ref_clk) val=$mid rise=3 targ v(late) val=$low10 fall=last
meas tran retime_delay trig v(ref_clk) val=$mid rise=2 targ v(xdut.late_clk) val=$mid rise=2
meas tran current avg i(vpd) from=26n to=76n
let power_mw = -1000 * $supply * current
let late_valid_ns = 1e9 * max(valid_rise, valid_fall)
let retime_ns = 1e9 * retime_delay
echo "late_cycle1 = $&late1"
echo "late_cycle2 = $&late2"
echo "late_cycle3 = $&late3"
echo "late_hold = $&late_hold2"
echo "late_valid_ns = $&late_valid_ns"
echo "retime_ns = $&retime_ns"
echo "power_mw = $&power_mw"
.endc

.end
