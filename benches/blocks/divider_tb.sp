* ----------------------------------------------------------------------------
* divider_tb.sp    divider restart, ratio, delay, duty and power bench
* ----------------------------------------------------------------------------

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/divider.sp

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
* The ring is held with osc low until tstart, and run rises 12.5 ns before,
* as the dco and the logic do. Case a runs at 800 MHz with N = 20, cases b and
* c at 1.2 GHz with N = 16 and 24.
.param tstart    = 20n
.param trun      = {tstart-12.5n}
.param period_a  = 1.25n
.param period_bc = 0.8333n
.param edge      = 60p

* ----------------------------------------------------------------------------
* One case: ring output, code drivers, divider, detector load
* ----------------------------------------------------------------------------
.subckt div_case vdd_div vdd vss period=1.25n code=4
vsrc      src     vss     pulse({vdd} 0 {tstart-period/2} {edge} {edge} {period/2-edge} {period})
Xsource   src     drive   vss       rppd     w=0.5u   l=1.3u      $ 1 kohm
XMdp      osc     drive   vdd   vdd sg13_lv_pmos w=3u   l=0.26u  $ ring stage size
XMdn      osc     drive   vss   vss sg13_lv_nmos w=1.5u l=0.26u  $ ring stage size
vrun      run_gen vss     pwl(0 0 {trun} 0 {trun+50p} {vdd})
Xrun      run     run_gen vdd   vss sg13g2_buf_2
vp0       pg0     vss     {vdd*(floor(code/1)-2*floor(code/2))}
vp1       pg1     vss     {vdd*(floor(code/2)-2*floor(code/4))}
vp2       pg2     vss     {vdd*(floor(code/4)-2*floor(code/8))}
vp3       pg3     vss     {vdd*floor(code/8)}
Xp0       p0      pg0     vdd   vss sg13g2_buf_2
Xp1       p1      pg1     vdd   vss sg13g2_buf_2
Xp2       p2      pg2     vdd   vss sg13g2_buf_2
Xp3       p3      pg3     vdd   vss sg13g2_buf_2
* realign, ref_clk and ref_late held low, no realign
Xdut      osc p0 p1 p2 p3 run vss vss vss div_clk vdd_div vss divider
* detector input, about 5 fF
XMln      sense   div_clk vss   vss sg13_lv_nmos w=1.5u l=0.13u
XMlp      sense   div_clk vdd   vdd sg13_lv_pmos w=3u   l=0.13u
Cw1       div_clk vss     3f        $ wire estimate
.ends div_case

* ----------------------------------------------------------------------------
* Realign case: 800 MHz, N = 20, a realign pulse with the ring running
* ----------------------------------------------------------------------------
* ref_late follows ref_clk by 1 ns, as from the restart replica. realign
* rises 0.3 ns after the fall of ref_clk at 61.8 ns and falls 0.3 ns after
* the next, so the count is held from the fall of ref_late at 62.8 ns to its
* rise at 75.3 ns, with osc high.
.subckt realign_case vdd_div vdd vss period=1.25n
vsrc      src     vss     pulse({vdd} 0 {tstart-period/2} {edge} {edge} {period/2-edge} {period})
Xsource   src     drive   vss       rppd     w=0.5u   l=1.3u      $ 1 kohm
XMdp      osc     drive   vdd   vdd sg13_lv_pmos w=3u   l=0.26u  $ ring stage size
XMdn      osc     drive   vss   vss sg13_lv_nmos w=1.5u l=0.26u  $ ring stage size
vrun      run_gen vss     pwl(0 0 {trun} 0 {trun+50p} {vdd})
Xrun      run     run_gen vdd   vss sg13g2_buf_2
vref      ref_gen vss     pulse(0 {vdd} 49.3n {edge} {edge} {12.5n-edge} 25n)
Xref      ref_clk ref_gen vdd   vss sg13g2_buf_2
vlate     late_gen vss    pulse(0 {vdd} 50.3n {edge} {edge} {12.5n-edge} 25n)
Xlate     ref_late late_gen vdd vss sg13g2_buf_2
vra       ra_gen  vss     pwl(0 0 62.1n 0 62.15n {vdd} 87.1n {vdd} 87.15n 0)
Xra       realign ra_gen  vdd   vss sg13g2_buf_2
Xp0       p0      vss     vdd   vss sg13g2_buf_2
Xp1       p1      vss     vdd   vss sg13g2_buf_2
Xp2       p2      vdd     vdd   vss sg13g2_buf_2
Xp3       p3      vss     vdd   vss sg13g2_buf_2
Xdut      osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdd_div vss divider
XMln      sense   div_clk vss   vss sg13_lv_nmos w=1.5u l=0.13u
XMlp      sense   div_clk vdd   vdd sg13_lv_pmos w=3u   l=0.13u
Cw1       div_clk vss     3f        $ wire estimate
.ends realign_case

vdd   vdd   0 {vdd}
vda   vda   0 {vdd}
vdb   vdb   0 {vdd}
vdc   vdc   0 {vdd}

Xa vda vdd 0 div_case period={period_a}  code=4
Xb vdb vdd 0 div_case period={period_bc} code=0
Xc vdc vdd 0 div_case period={period_bc} code=8
vdd_d vdd_d 0 {vdd}
Xd vdd_d vdd 0 realign_case period={period_a}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* restart_cycles counts the osc rises up to and including the one that
* launches the first div_clk rise. ratio is the div_clk period in osc periods.
* stopped_level is div_clk over vdd at 5 ns, while run is low (it rises at 7.5 ns),
* the level that the band search's count of falls must allow for.
.control
set num_threads=1
option method=trap
tran 5p 110n 0 5p

let level = 0.5 * v(vdd)[0]
set mid = "$&level"
compose periods values 1.25e-9 0.8333e-9 0.8333e-9
compose ratios  values 20 16 24
let index = 0

foreach case xa xb xc
  let per = periods[index]
  let n = ratios[index]
  let t_osc = -1
  let t_rise1 = -1
  let t_rise2 = -1
  let t_rise3 = -1
  let t_fall3 = -1
  let t_stopped = 5e-9
  meas tran stopped_v find v({$case}.div_clk) at=$&t_stopped
  let stopped_level = stopped_v / v(vdd)[0]
  print stopped_level
  meas tran t_osc when v({$case}.osc)=$mid rise=1
  meas tran t_rise1 when v({$case}.div_clk)=$mid rise=1
  meas tran t_rise2 when v({$case}.div_clk)=$mid rise=2
  meas tran t_rise3 when v({$case}.div_clk)=$mid rise=3
  meas tran t_fall3 when v({$case}.div_clk)=$mid fall=3
  echo "case $case, N = $&n, period $&per"
  if t_osc > 0 and t_rise1 > t_osc and t_rise3 > t_rise2 and t_fall3 > t_rise2
    let restart_cycles = floor((t_rise1 - t_osc) / per) + 1
    let delay_ps = 1e12 * (t_rise2 - t_osc - 2 * n * per)
    let ratio = (t_rise3 - t_rise2) / per
    let duty = (t_fall3 - t_rise2) / (t_rise3 - t_rise2)
    print restart_cycles delay_ps ratio duty
  else
    echo "no div_clk edges"
  end
  let index = index + 1
end

* realign: the count restarts at the first osc fall after the ref_late rise,
* and the first divided rise is N - 1 periods and the delay after the osc
* rise that follows; realign_cycles counts those periods
let t_release = -1
let t_restart = -1
let t_counted = -1
let t_first = -1
meas tran t_release when v(xd.ref_late)=$mid rise=2
meas tran t_restart when v(xd.osc)=$mid fall=1 td=$&t_release
meas tran t_counted when v(xd.osc)=$mid rise=1 td=$&t_restart
meas tran t_first when v(xd.div_clk)=$mid rise=1 td=$&t_release
echo "case xd, realign, N = 20, period 1.25e-9"
if t_release > 0 and t_restart > t_release and t_counted > t_restart and t_first > t_counted
  let realign_cycles = floor((t_first - t_counted) / 1.25e-9)
  let realign_delay_ps = 1e12 * (t_first - t_counted - 19 * 1.25e-9)
  print realign_cycles realign_delay_ps
else
  echo "no divided rise after the realign"
end

* power at 800 MHz over the second divided period of case a
let current = 1
let t_from = 20e-9 + 20 * 1.25e-9
let t_to = t_from + 20 * 1.25e-9
meas tran current avg i(vda) from=$&t_from to=$&t_to
let power_mw = -1000 * v(vdd)[0] * current
print power_mw
.endc

.end
