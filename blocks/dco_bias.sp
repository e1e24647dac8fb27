* ----------------------------------------------------------------------------
* dco_bias.sp    constant-gm bias for the DCO enable legs, with power-down
* ----------------------------------------------------------------------------

.subckt dco_bias vbn vbp pd vdd vss

* Beta multiplier
* The legs mirror a current near 1/(mu R^2), which falls at the fast corner
* and rises at the slow one, so it cancels most of the ring's corner spread.
* The resistor is rppd, whose value barely moves with temperature. With rhigh
* (-2300 ppm/K) the current rose 2.8 times from cold to hot, and the ring ran
* at slow and cold at a third of its speed at fast and hot.
* The core's length sets the wake. At 1 um its loop settled with a time
* constant near 5 ns, and the bias woke in 23 ns at slow. At 0.5 um the leg
* current rose less with heat, and the DCO's lowest frequency at fast missed
* 640 MHz. At 0.6 um both hold, with R set for a leg current 3 % under that
* of the 1 um core at typ.
XM1       vbn        vbn        vss        vss   sg13_lv_nmos  w=64u     l=0.6u   ng=32   $ diode, sets vbn near threshold
XM2       vbp        vbn        source     vss   sg13_lv_nmos  w=256u    l=0.6u   ng=128  $ four times XM1
XR1       source     vss        vss              rppd          w=11.3u   l=5.5u          $ sets the current, flat tempco
XM3       vbn        vbp        vdd        vdd   sg13_lv_pmos  w=110u    l=0.6u   ng=55   $ mirror into XM1
XM4       vbp        vbp        vdd        vdd   sg13_lv_pmos  w=110u    l=0.6u   ng=55   $ diode, sets vbp

* Start-up
* A long device leaks about 0.6 uA into vbn while awake, so the zero-current
* state is never stable. After pd falls, XM10 drives vbn up and XM17 pulls
* vbp down while vbn sits below about 0.35 V. XM17 is a pmos, so it lets go
* of vbp about a threshold above vss, near the running level. A kick on vbp
* alone, with no drive on vbn, overshot the current twofold.
XM5       vbn        pd         vdd        vdd   sg13_lv_pmos  w=0.6u    l=20u           $ under 0.1 % of the bias
XM6       low        vbn        vdd        vdd   sg13_lv_pmos  w=0.3u    l=2u            $ weak, low threshold on vbn
XM7       low        vbn        vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ wins once vbn is up
XM8       kick       low        vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ nand of low and awake
XM9       kick       awake      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ kick off in standby
XM10      vbn        kick       vdd        vdd   sg13_lv_pmos  w=8u      l=0.13u         $ drives vbn up, fast start
XM17      vss        kick       vbp        vdd   sg13_lv_pmos  w=4u      l=0.13u         $ pulls vbp to a threshold
XM11      kick       low        kick_stack vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake
XM12      kick_stack awake      vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake

* Power-down
* pd high grounds vbn and lifts vbp to vdd, which turns off the core and
* every leg. No device then conducts from vdd to vss.
XM13      awake      pd         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ pd inverter
XM14      awake      pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ pd inverter
XM15      vbn        pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds vbn in standby
XM16      vbp        awake      vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ lifts vbp in standby

* Wire loads
Cw1       vbn        vss        10f             $ wire estimate
Cw2       vbp        vss        10f             $ wire estimate
Cw3       source     vss        1f              $ wire estimate
Cw4       kick       vss        1f              $ wire estimate
Cw5       low        vss        0.5f            $ wire estimate

.ends dco_bias
