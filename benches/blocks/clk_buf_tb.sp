Fretick clock driver bench
* ----------------------------------------------------------------------------
* clk_buf_tb.sp    clock driver duty, edge and power bench
* ----------------------------------------------------------------------------

* Corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../blocks/clk_buf.sp

* ----------------------------------------------------------------------------
* Oscillator output stage
* ----------------------------------------------------------------------------
* A ring node is copied by a generator with 150 ps ramps and exactly 50 %
* duty, and buffered by an inverter of the dco's output size, which also
* drives the divider and dither gate inputs.
.param period = 1.25n
.param ramp   = 150p

vring     ring      0        pulse(0 {vdd} 0.5n {ramp} {ramp} {period/2-ramp} {period})
XM1       osc       ring     vdd      vdd       sg13_lv_pmos  w=3u    l=0.13u   $ dco output stage
XM2       osc       ring     0        0         sg13_lv_nmos  w=1.5u  l=0.13u   $ dco output stage
Xdivider  div_in    osc      vdd      0         sg13g2_inv_2                    $ divider input
Xdither   dith_in   osc      vdd      0         sg13g2_inv_2                    $ dither gate input
Cw1       osc       0        10f      $ wire estimate

* ----------------------------------------------------------------------------
* Driver and PHY load
* ----------------------------------------------------------------------------
vdd       vdd       0        {vdd}
vbuf      vdd_buf   0        {vdd}
Xdut      osc       clk_out  vdd_buf  0         clk_buf
Xload     clk_out   0                 cap_cmim  w=11.45u  l=11.45u            $ 200 fF PHY load
Cw2       clk_out   0        5f       $ wire estimate

* ----------------------------------------------------------------------------
* Measurements, 12 cycles after 4 of settling
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
op
let level = 0.5 * v(vdd)
set mid = "$&level"
let level = 0.1 * v(vdd)
set low10 = "$&level"
let level = 0.9 * v(vdd)
set high90 = "$&level"
let level = v(vdd)
set supply = "$&level"
destroy all

tran 2p 24n

* period and duty of osc and clk_out over 12 cycles
meas tran osc_first   when v(osc)=$mid     rise=5
meas tran osc_last    when v(osc)=$mid     rise=17
meas tran out_first   when v(clk_out)=$mid rise=5
meas tran out_last    when v(clk_out)=$mid rise=17
let osc_high_sum = 0
let out_high_sum = 0
let k = 5
while k < 17
  meas tran osc_rise when v(osc)=$mid rise=$&k
  meas tran osc_fall when v(osc)=$mid fall=1 td=$&osc_rise
  meas tran out_rise when v(clk_out)=$mid rise=$&k
  meas tran out_fall when v(clk_out)=$mid fall=1 td=$&out_rise
  let osc_high_sum = osc_high_sum + osc_fall - osc_rise
  let out_high_sum = out_high_sum + out_fall - out_rise
  let k = k + 1
end
let frequency_mhz  = 12e-6 / (out_last - out_first)
let duty_osc_pct   = 100 * osc_high_sum / (osc_last - osc_first)
let duty_pct       = 100 * out_high_sum / (out_last - out_first)
let duty_error_pct = duty_pct - duty_osc_pct

* edges, delay, power
meas tran rise_time   trig v(clk_out) val=$low10  rise=10 targ v(clk_out) val=$high90 rise=10
meas tran fall_time   trig v(clk_out) val=$high90 fall=10 targ v(clk_out) val=$low10  fall=10
meas tran delay_rise  trig v(osc) val=$mid rise=10 targ v(clk_out) val=$mid rise=10
meas tran delay_fall  trig v(osc) val=$mid fall=10 targ v(clk_out) val=$mid fall=10
meas tran current     avg i(vbuf) from=$&out_first to=$&out_last
let rise_ps  = 1e12 * rise_time
let fall_ps  = 1e12 * fall_time
let delay_ps = 1e12 * (delay_rise + delay_fall) / 2
let power_mw = -1000 * $supply * current
echo "frequency_mhz = $&frequency_mhz"
echo "duty_osc_pct = $&duty_osc_pct"
echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
.endc

.end
