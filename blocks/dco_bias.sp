* ----------------------------------------------------------------------------
* dco_bias.sp    constant-gm bias for the DCO enable legs
* ----------------------------------------------------------------------------

.subckt dco_bias vbn vbp vdd vss

* Beta multiplier
* The legs mirror a current near 1/(mu R^2), which falls at the fast corner
* and rises at the slow one, so it cancels most of the ring's corner spread.
XM1       vbn        vbn        vss        vss   sg13_lv_nmos  w=16u     l=1u     ng=8   $ diode, sets vbn near threshold
XM2       vbp        vbn        source     vss   sg13_lv_nmos  w=64u     l=1u     ng=32  $ four times XM1
XR1       source     vss        vss              rhigh         w=2u      l=1u            $ sets the current, negative tempco
XM3       vbn        vbp        vdd        vdd   sg13_lv_pmos  w=32u     l=1u     ng=16  $ mirror into XM1
XM4       vbp        vbp        vdd        vdd   sg13_lv_pmos  w=32u     l=1u     ng=16  $ diode, sets vbp

* Start-up
* A long, always-on device leaks about 1 uA into vbn, so the zero-current
* state is never stable.
XM5       vbn        vss        vdd        vdd   sg13_lv_pmos  w=0.15u   l=20u           $ about 1 uA, 5 % of the bias

* Wire loads
Cw1       vbn        vss        10f             $ wire estimate
Cw2       vbp        vss        10f             $ wire estimate
Cw3       source     vss        1f              $ wire estimate

.ends dco_bias
