* ----------------------------------------------------------------------------
* dither_gate_tb.sp    dither gate pulse count, settling and power bench
* ----------------------------------------------------------------------------

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/dither_gate.sp

* ----------------------------------------------------------------------------
* Stimuli
* ----------------------------------------------------------------------------
* osc is held low until tstart and run rises 12.5 ns before. Cases a to d run
* at 1.2 GHz with four fractions, case e at 800 MHz.
.param tstart    = 14n
.param trun      = {tstart-12.5n}
.param edge      = 60p

* ----------------------------------------------------------------------------
* One case: ring output, code drivers, dither gate, dither cell
* ----------------------------------------------------------------------------
.subckt dither_case vdd_dut vdd vss period=0.8333n code=1
vsrc      src     vss     pulse({vdd} 0 {tstart-period/2} {edge} {edge} {period/2-edge} {period})
Xsource   src     drive   vss       rppd     w=0.5u   l=1.3u      $ 1 kohm
XMdp      osc     drive   vdd   vdd sg13_lv_pmos w=3u   l=0.26u  $ ring stage size
XMdn      osc     drive   vss   vss sg13_lv_nmos w=1.5u l=0.26u  $ ring stage size
vrun      run_gen vss     pwl(0 0 {trun} 0 {trun+50p} {vdd})
Xrun      run     run_gen vdd   vss sg13g2_buf_2
vf0       fg0     vss     {vdd*(floor(code/1)-2*floor(code/2))}
vf1       fg1     vss     {vdd*(floor(code/2)-2*floor(code/4))}
vf2       fg2     vss     {vdd*(floor(code/4)-2*floor(code/8))}
vf3       fg3     vss     {vdd*floor(code/8)}
Xf0       frac0   fg0     vdd   vss sg13g2_buf_2
Xf1       frac1   fg1     vdd   vss sg13g2_buf_2
Xf2       frac2   fg2     vdd   vss sg13g2_buf_2
Xf3       frac3   fg3     vdd   vss sg13g2_buf_2
Xdut      osc frac0 frac1 frac2 frac3 run dith vdd_dut vss dither_gate
* dither cell: one MOS capacitor switched onto the ring node
XMcell    osc     dith    osc   vss sg13_lv_nmos w=1u l=0.26u
Cw1       dith    vss     2f        $ wire estimate
.ends dither_case

vdd   vdd   0 {vdd}
vda   vda   0 {vdd}
vdb   vdb   0 {vdd}
vdc   vdc   0 {vdd}
vdd4  vdd4  0 {vdd}
vde   vde   0 {vdd}

Xa vda  vdd 0 dither_case period=0.8333n code=1
Xb vdb  vdd 0 dither_case period=0.8333n code=6
Xc vdc  vdd 0 dither_case period=0.8333n code=11
Xd vdd4 vdd 0 dither_case period=0.8333n code=15
Xe vde  vdd 0 dither_case period=1.25n   code=7

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each DCO cycle is sampled at 60 % of the period. The count starts at the
* second cycle after the ring starts. settle_ps is the longest time from an
* osc rise to dith within 10 % of the rail.
.control
option method=trap
tran 5p 58n 0 5p

let vtop = 0.9 * v(vdd)[0]
let vbottom = 0.1 * v(vdd)[0]
let vmid = 0.5 * v(vdd)[0]
compose periods values 0.8333e-9 0.8333e-9 0.8333e-9 0.8333e-9 1.25e-9
compose codes   values 1 6 11 15 7
let index = 0
let settle_ps = 0

foreach case xa xb xc xd xe
  let per = periods[index]
  let t_osc = -1
  meas tran t_osc when v({$case}.osc)=$&vmid rise=1
  let count16 = 0
  let count32 = 0
  let cycle = 1
  let previous = 0
  repeat 32
    let t_sample = t_osc + (cycle + 0.6) * per
    let t_edge = t_osc + cycle * per
    let sample = 0
    meas tran sample find v({$case}.dith) at=$&t_sample
    let now = 0
    if sample > vmid
      let now = 1
      let count32 = count32 + 1
      if cycle < 17
        let count16 = count16 + 1
      end
    end
    let t_settle = -1
    if now > previous
      meas tran t_settle when v({$case}.dith)=$&vtop rise=1 from=$&t_edge
    end
    if now < previous
      meas tran t_settle when v({$case}.dith)=$&vbottom fall=1 from=$&t_edge
    end
    if t_settle > t_edge and 1e12 * (t_settle - t_edge) > settle_ps
      let settle_ps = 1e12 * (t_settle - t_edge)
    end
    let previous = now
    let cycle = cycle + 1
  end
  let frac = codes[index]
  echo "case $case, period $&per"
  print frac count16 count32
  let index = index + 1
end
print settle_ps

* power at 800 MHz over 32 cycles of case e
let current = 1
let t_from = 14e-9 + 2 * 1.25e-9
let t_to = t_from + 32 * 1.25e-9
meas tran current avg i(vde) from=$&t_from to=$&t_to
let power_mw = -1000 * v(vdd)[0] * current
print power_mw
.endc

.end
