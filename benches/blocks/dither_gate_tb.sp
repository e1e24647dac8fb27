Fretick dither gate settling, skew, count and power
* ----------------------------------------------------------------------------
* dither_gate_tb.sp    dither gate settling, skew, count and power
* ----------------------------------------------------------------------------

* signoff supplies the corner's models, temperature and vdd, and the cells.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/dco.sp
.include ../../blocks/dither_gate.sp
.include ../../blocks/divider.sp
.include ../../blocks/clk_buf.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* run rises at 0.3 ns and the first reference rise at 1 ns starts the ring.
* load toggles at every reference fall (13.5, 38.5 and 63.5 ns). The fine
* code changes at each of them, bit 5 100 ps after the others, and the
* fraction at the first. The DCO runs at c = 15, its fastest band.
.param edge      = 50p
.param late      = 100p
.param tref      = 25n
.param tfall     = 13.5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdco      vdd_dco   0         {vdd}
vgate     vdd_gate  0         {vdd}
vnext     vdd_next  0         {vdd}
vlogic    vdd_logic 0         {vdd}

* ----------------------------------------------------------------------------
* Logic outputs through kit buffers
* ----------------------------------------------------------------------------
* Window codes: fine 31, 32, 31, 32, 31.
vrun      run_src   0         pwl(0 0 0.3n 0 0.35n {vdd})
vref      ref_src   0         pulse(0 {vdd} 0.975n {edge} {edge} {tref/2-edge} {tref})
vload     load_src  0         pulse(0 {vdd} {tfall} {edge} {edge} {tref-edge} {2*tref})
vlow      low_src   0         pwl(0 {vdd} {tfall} {vdd} {tfall+edge} 0 {tfall+tref} 0
+                             {tfall+tref+edge} {vdd} {tfall+2*tref} {vdd} {tfall+2*tref+edge} 0
+                             {tfall+3*tref} 0 {tfall+3*tref+edge} {vdd})
vhigh     high_src  0         pwl(0 0 {tfall+late} 0 {tfall+late+edge} {vdd} {tfall+tref+late} {vdd}
+                             {tfall+tref+late+edge} 0 {tfall+2*tref+late} 0
+                             {tfall+2*tref+late+edge} {vdd} {tfall+3*tref+late} {vdd}
+                             {tfall+3*tref+late+edge} 0)
* fraction 6 before the first fall and 9 after it, so every bit changes
vq0       q0_src    0         pwl(0 0 {tfall} 0 {tfall+edge} {vdd})
vq1       q1_src    0         pwl(0 {vdd} {tfall} {vdd} {tfall+edge} 0)
vq2       q2_src    0         pwl(0 {vdd} {tfall} {vdd} {tfall+edge} 0)
vq3       q3_src    0         pwl(0 0 {tfall} 0 {tfall+edge} {vdd})

Xb_run    run       run_src   vdd_logic 0 sg13g2_buf_2
Xb_ref    ref_clk   ref_src   vdd_logic 0 sg13g2_buf_2
Xb_load   load      load_src  vdd_logic 0 sg13g2_buf_2
Xb_fine0  fine_in0  low_src   vdd_logic 0 sg13g2_buf_2
Xb_fine1  fine_in1  low_src   vdd_logic 0 sg13g2_buf_2
Xb_fine2  fine_in2  low_src   vdd_logic 0 sg13g2_buf_2
Xb_fine3  fine_in3  low_src   vdd_logic 0 sg13g2_buf_2
Xb_fine4  fine_in4  low_src   vdd_logic 0 sg13g2_buf_2
Xb_fine5  fine_in5  high_src  vdd_logic 0 sg13g2_buf_2
Xb_frac0  frac0     q0_src    vdd_logic 0 sg13g2_buf_2
Xb_frac1  frac1     q1_src    vdd_logic 0 sg13g2_buf_2
Xb_frac2  frac2     q2_src    vdd_logic 0 sg13g2_buf_2
Xb_frac3  frac3     q3_src    vdd_logic 0 sg13g2_buf_2
Xb_c0     c0        vdd_logic vdd_logic 0 sg13g2_buf_2
Xb_c1     c1        vdd_logic vdd_logic 0 sg13g2_buf_2
Xb_c2     c2        vdd_logic vdd_logic 0 sg13g2_buf_2
Xb_c3     c3        vdd_logic vdd_logic 0 sg13g2_buf_2
Xb_p0     p0        0         vdd_logic 0 sg13g2_buf_2
Xb_p1     p1        0         vdd_logic 0 sg13g2_buf_2
Xb_p2     p2        vdd_logic vdd_logic 0 sg13g2_buf_2
Xb_p3     p3        0         vdd_logic 0 sg13g2_buf_2
Xb_pd     pd        0         vdd_logic 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* DCO, dither gate and the other loads of osc
* ----------------------------------------------------------------------------
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdd_dco 0 dco
Xdut      osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 frac0 frac1 frac2 frac3
+         load run f0 f1 f2 f3 f4 f5 dith vdd_gate 0 dither_gate
Xdiv      osc p0 p1 p2 p3 run 0 ref_clk ref_clk div_clk vdd_next 0 divider
Xdiv_load div_load  div_clk   vdd_next  0 sg13g2_inv_1
Xbuf      osc clk_out vdd_next 0 clk_buf
Xphy      clk_out   0                   cap_cmim  w=11.5u   l=11.5u   $ 200 fF PHY load

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each osc cycle is sampled at 60 % of its period. dith_settle_ps is the
* longest time from an osc rise to dith within 10 % of the rail, and
* fine_settle_ps the same for the fine bits at the osc rise that changes
* them. fine_skew_ps is the largest spread of the six bits' mid crossings
* at one change. The fraction is counted over two runs of 16 cycles from
* the fourth osc rise after its change. code_latency counts the osc rises
* from the load toggle at the gate's pin to the one that moves f.
.control
option method=trap
tran 5p 68n 0 5p

let vtop    = 0.9 * v(vdd_gate)[0]
let vbottom = 0.1 * v(vdd_gate)[0]
let vmid    = 0.5 * v(vdd_gate)[0]
let failed  = 0

* osc rises, up to the last one with a full cycle before the end
let tstop = 68e-9
let rises = vector(200)
let count = 0
let t_rise = 0
let k = 1
while k < 200
  let t_rise = -1
  meas tran t_rise when v(osc)=$&vmid rise=$&k
  if t_rise < 0
    echo "Error: osc rise $&k not found"
    let failed = 1
    break
  end
  let rises[count] = t_rise
  let count = count + 1
  let k = k + 1
  if count > 1
    if t_rise + 1.6 * (t_rise - rises[count - 2]) > tstop
      break
    end
  end
end
if count < 40
  echo "Error: $&count osc rises, 40 needed"
  let failed = 1
end

* dith settling and count
let dith_settle_ps = 0
let count_errors = 0
let previous = 0
let k = 1
while k < count - 1
  let t_edge = rises[k]
  let t_sample = t_edge + 0.6 * (rises[k + 1] - t_edge)
  let sample = 0
  meas tran sample find v(dith) at=$&t_sample
  let now = 0
  if sample > vmid
    let now = 1
  end
  let t_settle = -1
  if now > previous
    meas tran t_settle when v(dith)=$&vtop rise=1 from=$&t_edge
  end
  if now < previous
    meas tran t_settle when v(dith)=$&vbottom fall=1 from=$&t_edge
  end
  if now <> previous
    if t_settle < t_edge
      echo "Error: dith change after the osc rise at $&t_edge s not measured"
      let failed = 1
    end
    if 1e12 * (t_settle - t_edge) > dith_settle_ps
      let dith_settle_ps = 1e12 * (t_settle - t_edge)
    end
  end
  let previous = now
  let k = k + 1
end

let first = 0
while rises[first] < 13.5e-9
  let first = first + 1
end
let first = first + 3
let window = 0
while window < 2
  let pulses = 0
  let k = first + 16 * window
  while k < first + 16 * window + 16
    if k > count - 2
      echo "Error: the count runs past the last osc cycle"
      let failed = 1
      break
    end
    let t_sample = rises[k] + 0.6 * (rises[k + 1] - rises[k])
    meas tran sample find v(dith) at=$&t_sample
    if sample > vmid
      let pulses = pulses + 1
    end
    let k = k + 1
  end
  echo "cycles $&first + 16 x $&window: fraction 9, $&pulses dith cycles in 16"
  if pulses <> 9
    let count_errors = count_errors + 1
  end
  let window = window + 1
end

* fine bits at each change: 31 to 32, 32 to 31, 31 to 32
let fine_settle_ps = 0
let fine_skew_ps = 0
let latency_min = 99
let latency_max = 0
let change = 1
while change < 4
  let t_load = -1
  meas tran t_load when v(load)=$&vmid cross=$&change
  let earliest = 1
  let latest = 0
  let bit = 0
  foreach node f0 f1 f2 f3 f4 f5
    let t_mid = -1
    meas tran t_mid when v($node)=$&vmid cross=$&change
    if t_mid < t_load
      echo "Error: $node did not change after load toggle $&change"
      let failed = 1
    end
    if t_mid < earliest
      let earliest = t_mid
    end
    if t_mid > latest
      let latest = t_mid
    end
  end
  * the osc rise that changed the code
  let index = 0
  while rises[index + 1] < earliest
    let index = index + 1
  end
  let t_edge = rises[index]
  let latency = 0
  let k = 0
  while k <= index
    if rises[k] > t_load
      let latency = latency + 1
    end
    let k = k + 1
  end
  if latency < latency_min
    let latency_min = latency
  end
  if latency > latency_max
    let latency_max = latency
  end
  * bits 0 to 4 rise at a change to 31, bit 5 at a change to 32
  let low_rise = 1 - (change - 2 * floor(change / 2))
  foreach node f0 f1 f2 f3 f4 f5
    let rising = low_rise
    if $node eq f5
      let rising = 1 - low_rise
    end
    let t_settle = -1
    if rising > 0
      meas tran t_settle when v($node)=$&vtop rise=1 from=$&t_edge
    else
      meas tran t_settle when v($node)=$&vbottom fall=1 from=$&t_edge
    end
    if t_settle < t_edge
      echo "Error: $node settling after change $&change not measured"
      let failed = 1
    end
    if 1e12 * (t_settle - t_edge) > fine_settle_ps
      let fine_settle_ps = 1e12 * (t_settle - t_edge)
    end
  end
  if 1e12 * (latest - earliest) > fine_skew_ps
    let fine_skew_ps = 1e12 * (latest - earliest)
  end
  let change = change + 1
end

* power from 15 to 60 ns
let current = 1
meas tran current avg i(vgate) from=15n to=60n
let power_mw = -1000 * v(vdd_gate)[0] * current
let frequency_mhz = 1e-6 * (count - 1) / (rises[count - 1] - rises[0])

if failed > 0
  echo "Error: a measurement of the dither gate bench failed"
end
echo "dith_settle_ps = $&dith_settle_ps"
echo "fine_settle_ps = $&fine_settle_ps"
echo "fine_skew_ps = $&fine_skew_ps"
echo "count_errors = $&count_errors"
echo "code_latency_min = $&latency_min"
echo "code_latency_max = $&latency_max"
echo "power_mw = $&power_mw"
echo "frequency_mhz = $&frequency_mhz"
* processor time of the deck's analyses, a note that no row reads
echo "note: processor time of the transient below, ngspice rusage"
rusage time
.endc

.end
