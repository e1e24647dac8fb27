* ----------------------------------------------------------------------------
* dco_bias.sp    constant-gm bias for the DCO enable legs
* ----------------------------------------------------------------------------

.subckt dco_bias vbn vbp vdd vss

* Beta multiplier
* The legs mirror a current near 1/(mu R^2), which falls at the fast corner
* and rises at the slow one, so it cancels most of the ring's corner spread.
* The resistor is rppd, whose value barely moves with temperature. With rhigh
* (-2300 ppm/K) the current rose 2.8 times from cold to hot, and the ring ran
* at slow and cold at a third of its speed at fast and hot.
* Each branch carries about 0.6 mA at typ. The lines hold the gates of every
* leg and take a kick at each restart, and at this current they settle within
* about 15 ns at fast and cold, where a quarter of it took 35 ns.
XM1       vbn        vbn        vss        vss   sg13_lv_nmos  w=64u     l=1u     ng=32   $ diode, sets vbn near threshold
XM2       vbp        vbn        source     vss   sg13_lv_nmos  w=256u    l=1u     ng=128  $ four times XM1
XR1       source     vss        vss              rppd          w=8u      l=5.5u          $ sets the current, flat tempco
XM3       vbn        vbp        vdd        vdd   sg13_lv_pmos  w=128u    l=1u     ng=64  $ mirror into XM1
XM4       vbp        vbp        vdd        vdd   sg13_lv_pmos  w=128u    l=1u     ng=64  $ diode, sets vbp

* Start-up
* A long, always-on device leaks about 0.6 uA into vbn, so the zero-current
* state is never stable.
XM5       vbn        vss        vdd        vdd   sg13_lv_pmos  w=0.6u    l=20u           $ under 0.1 % of the bias

* Wire loads
Cw1       vbn        vss        10f             $ wire estimate
Cw2       vbp        vss        10f             $ wire estimate
Cw3       source     vss        1f              $ wire estimate

.ends dco_bias
