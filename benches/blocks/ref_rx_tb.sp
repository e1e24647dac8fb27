Fretick reference receiver bench
* ----------------------------------------------------------------------------
* ref_rx_tb.sp    reference receiver bench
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
* Each receiver has its own generator, pad and supply, so that one transient
* gives the hysteresis, the delays and the power of every input case.
.param period = 25n
.param half   = 12.5n
.param swing  = 0.6
.param low    = {vdd/2 - swing/2}
.param high   = {vdd/2 + swing/2}

* dc sweeps, up and down
vgen1 gen1 0 0
* rail to rail, 125 ps ramps (100 ps from 10 to 90 %)
vgen2 gen2 0 pulse(0 {vdd} 2n 125p 125p {half-125p} {period})
* rail to rail, 2.5 ns ramps (2 ns from 10 to 90 %)
vgen3 gen3 0 pulse(0 {vdd} 2n 2.5n 2.5n {half-2.5n} {period})
* 0.6 V pp about vdd/2, 2.5 ns ramps
vgen4 gen4 0 pulse({low} {high} 2n 2.5n 2.5n {half-2.5n} {period})
* 0.6 V pp about vdd/2, 125 ps ramps
vgen5 gen5 0 pulse({low} {high} 2n 125p 125p {half-125p} {period})

* ----------------------------------------------------------------------------
* Generators, pads, receivers, loads
* ----------------------------------------------------------------------------
.subckt rx_case gen ref_in ref_clk vdd_rx vdd vss
* generator output impedance and pad capacitance
Xsource   gen     ref_in  vss     rsil      w=2u     l=13.15u   $ 50 ohm
Xpad      ref_in  vss             cap_cmim  w=25.8u  l=25.8u    $ 1 pF
Xdut      ref_in  ref_clk vdd_rx  vss       ref_rx
* next stages: detector, the dco's restart flop clock pin, clock route
Xbbpd     ref_clk div_clk late    vdd       vss      bbpd
Xdiv      div_clk vss     vdd     vss       sg13g2_inv_1
Xrestart  restart ref_clk vdd     vss       sg13g2_inv_1
Cw1       ref_clk vss     20f     $ wire estimate
.ends rx_case

vdd   vdd   0 {vdd}
vrx1  vrx1  0 {vdd}
vrx2  vrx2  0 {vdd}
vrx3  vrx3  0 {vdd}
vrx4  vrx4  0 {vdd}
vrx5  vrx5  0 {vdd}

X1 gen1 in1 clk1 vrx1 vdd 0 rx_case
X2 gen2 in2 clk2 vrx2 vdd 0 rx_case
X3 gen3 in3 clk3 vrx3 vdd 0 rx_case
X4 gen4 in4 clk4 vrx4 vdd 0 rx_case
X5 gen5 in5 clk5 vrx5 vdd 0 rx_case

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
* The sweeps' operating point did not converge at ss, 1.14 V, -40 C with
* five cases. A 1 Tohm shunt on every node, about 1 pA, lets it converge.
option method=trap rshunt=1e12

* thresholds and hysteresis
* Each sweep starts from the operating point at its first value and then
* follows the state, so the up and down sweeps give the two thresholds.
let vt_rise_v = -1
let vt_fall_v = -1
op
let level = v(vdd)
set supply = "$&level"
let level = 0.5 * v(vdd)
set mid = "$&level"
let level = 0.1 * v(vdd)
set low10 = "$&level"
let level = 0.9 * v(vdd)
set high90 = "$&level"
dc vgen1 0 $supply 1m
meas dc vt_rise_v find v(in1) when v(clk1)=$mid rise=1
dc vgen1 $supply 0 -1m
meas dc vt_fall_v find v(in1) when v(clk1)=$mid fall=1
if vt_rise_v > 0 and vt_fall_v > 0
  let hysteresis_mv = 1000 * (vt_rise_v - vt_fall_v)
  let centre_v = (vt_rise_v + vt_fall_v) / 2
  print hysteresis_mv centre_v
end

tran 5p 80n

* delay, pad node to ref_clk at vdd/2, second cycle
meas tran delay_rise_fast trig v(in2) val=$mid rise=2 targ v(clk2) val=$mid rise=2
meas tran delay_fall_fast trig v(in2) val=$mid fall=2 targ v(clk2) val=$mid fall=2
meas tran delay_rise_slow trig v(in3) val=$mid rise=2 targ v(clk3) val=$mid rise=2
meas tran delay_fall_slow trig v(in3) val=$mid fall=2 targ v(clk3) val=$mid fall=2
meas tran delay_rise_small trig v(in4) val=$mid rise=2 targ v(clk4) val=$mid rise=2
meas tran delay_fall_small trig v(in4) val=$mid fall=2 targ v(clk4) val=$mid fall=2
meas tran delay_rise_small_fast trig v(in5) val=$mid rise=2 targ v(clk5) val=$mid rise=2
meas tran delay_fall_small_fast trig v(in5) val=$mid fall=2 targ v(clk5) val=$mid fall=2

* output edges, 10 to 90 %
meas tran rise_time trig v(clk2) val=$low10 rise=2 targ v(clk2) val=$high90 rise=2
meas tran fall_time trig v(clk2) val=$high90 fall=2 targ v(clk2) val=$low10 fall=2

* power over cycles 2 and 3
meas tran current_fast  avg i(vrx2) from=27n to=77n
meas tran current_slow  avg i(vrx3) from=27n to=77n
meas tran current_small avg i(vrx4) from=27n to=77n
meas tran current_small_fast avg i(vrx5) from=27n to=77n
let power_fast_mw  = -1000 * $supply * current_fast
let power_slow_mw  = -1000 * $supply * current_slow
let power_small_mw = -1000 * $supply * current_small
let power_small_fast_mw = -1000 * $supply * current_small_fast
print power_fast_mw power_slow_mw power_small_mw power_small_fast_mw
.endc

.end
