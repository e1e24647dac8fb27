* ----------------------------------------------------------------------------
* ref_rx.sp    CMOS Schmitt reference receiver
* ----------------------------------------------------------------------------

.subckt ref_rx ref_in ref_clk vdd vss

* Schmitt stage
* Feedback devices of three tenths of the input stack set 123 to 249 mV of
* static hysteresis, centred on vdd/2 within 10 mV. The hysteresis falls by
* about 0.5 mV/K, so its least is at ff and 105 C.
XM1   n1      ref_in  vss     vss   sg13_lv_nmos  w=2u     l=0.13u    $ input stack, sets speed
XM2   x       ref_in  n1      vss   sg13_lv_nmos  w=2u     l=0.13u    $ input stack, equal to XM1
XM3   vdd     x       n1      vss   sg13_lv_nmos  w=0.6u   l=0.13u    $ feedback, upper threshold
XM4   p1      ref_in  vdd     vdd   sg13_lv_pmos  w=4u     l=0.13u    $ 2x nmos centres the window
XM5   x       ref_in  p1      vdd   sg13_lv_pmos  w=4u     l=0.13u    $ input stack, equal to XM4
XM6   vss     x       p1      vdd   sg13_lv_pmos  w=1.2u   l=0.13u    $ feedback, lower threshold

* Output driver
XM7   ref_clk x       vss     vss   sg13_lv_nmos  w=1.5u   l=0.13u    $ 40 fF of clock net in 120 ps
XM8   ref_clk x       vdd     vdd   sg13_lv_pmos  w=3u     l=0.13u    $ balanced with XM7

* Wire loads
Cw1   n1      vss     0.3f    $ wire estimate
Cw2   p1      vss     0.3f    $ wire estimate
Cw3   x       vss     1f      $ wire estimate
Cw4   ref_clk vss     1f      $ wire estimate

.ends ref_rx
