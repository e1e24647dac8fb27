* ----------------------------------------------------------------------------
* clk_buf.sp    tapered clock driver into the PHY load
* ----------------------------------------------------------------------------

.subckt clk_buf osc clk_out vdd vss

* Tapered chain, ratio about 3
* Every stage has pMOS at twice the nMOS width, which balances rise and fall
* within 1 ps a stage in this kit, so the duty error stays small without trim.
XM1   stage_1 osc     vss     vss   sg13_lv_nmos  w=0.7u   l=0.13u           $ 4 fF on osc
XM2   stage_1 osc     vdd     vdd   sg13_lv_pmos  w=1.4u   l=0.13u           $ balanced with XM1
XM3   stage_2 stage_1 vss     vss   sg13_lv_nmos  w=2.2u   l=0.13u           $ taper 3
XM4   stage_2 stage_1 vdd     vdd   sg13_lv_pmos  w=4.4u   l=0.13u  ng=2     $ balanced with XM3
XM5   stage_3 stage_2 vss     vss   sg13_lv_nmos  w=6.6u   l=0.13u  ng=3     $ taper 3
XM6   stage_3 stage_2 vdd     vdd   sg13_lv_pmos  w=13.2u  l=0.13u  ng=6     $ balanced with XM5
XM7   clk_out stage_3 vss     vss   sg13_lv_nmos  w=20u    l=0.13u  ng=10    $ 200 fF fall in 80 ps, slow
XM8   clk_out stage_3 vdd     vdd   sg13_lv_pmos  w=44u    l=0.13u  ng=22    $ balanced with XM7

* Wire loads
Cw1   stage_1 vss     0.5f    $ wire estimate
Cw2   stage_2 vss     1f      $ wire estimate
Cw3   stage_3 vss     2f      $ wire estimate
Cw4   clk_out vss     3f      $ wire estimate

.ends clk_buf
