* ----------------------------------------------------------------------------
* dco_bias.sp    speed-tracking bias for the DCO enable legs
* ----------------------------------------------------------------------------

.subckt dco_bias vbn vbp rbn rbp pd vdd vss

* Each line is a core current plus a cold part less a speed replica, formed
* at a sixth of the line's current in a difference diode and mirrored up.
* Every part is set by an rppd resistor and goes about as 1/R, so the lines
* move with the resistors' corner no more than R does. The former bias
* subtracted a replica that hardly moved with R from a core that went as
* 1/R^2, and its lines fell to 0.65 times from bcs to wcs resistors at ff.

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* XM1 and XM2 sit in weak inversion, so the core carries n.Vt.ln(8) / R,
* which rises with heat and goes as 1/R. The p mirror runs in strong
* inversion at the legs' length.
XM1       core_n     core_n     vss        vss   sg13_lv_nmos  w=10u     l=0.26u  ng=4    $ diode, weak inversion
XM2       core_p     core_n     source     vss   sg13_lv_nmos  w=80u     l=0.26u  ng=32   $ eight times XM1
XR1       source     vss        vss              rppd          w=2u      l=13u            $ sets the core current
XM3       core_n     core_p     vdd        vdd   sg13_lv_pmos  w=2u      l=0.26u  ng=2    $ mirror into XM1
XM4       core_p     core_p     vdd        vdd   sg13_lv_pmos  w=2u      l=0.26u  ng=2    $ diode
XM22      core_m     core_p     vdd        vdd   sg13_lv_pmos  w=2u      l=0.26u  ng=2    $ core into an n diode
XM23      core_m     core_m     vss        vss   sg13_lv_nmos  w=2u      l=0.26u         $ n diode, strong inversion

* ----------------------------------------------------------------------------
* Speed replica and cold parts
* ----------------------------------------------------------------------------
* The stack draws (vdd - Vgs,p - Vgs,n) / R, which is larger where the
* devices are fast and with the supply. Its resistor takes most of the
* voltage, so that the stack too goes about as 1/R.
XS0       stack_top  pd         vdd        vdd   sg13_lv_pmos  w=16u     l=0.13u  ng=8    $ off in standby
XS1       stack_p    stack_p    stack_top  vdd   sg13_lv_pmos  w=16u     l=0.26u  ng=4    $ p diode, leg length
XS2       stack_p    stack_n    vss              rppd          w=1u      l=10u            $ replica resistor
XS3       stack_n    stack_n    vss        vss   sg13_lv_nmos  w=8u      l=0.26u  ng=2    $ n diode, leg length
XS6       stack_p    awake      vdd        vdd   sg13_lv_pmos  w=1u      l=0.13u         $ XB3 off in standby
XS7       stack_n    pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ XA3 off in standby
* The cold parts draw (vdd - Vgs) / R, one for each difference. The p
* one's switch sits below its resistor, and XT4 lifts its gate line in
* standby.
XT1       cold_p     cold_p     vdd        vdd   sg13_lv_pmos  w=2u      l=0.26u         $ p diode, leg length
XT2       cold_p     cold_foot  vss              rppd          w=2u      l=32u            $ cold part resistor
XT0       cold_foot  awake      vss        vss   sg13_lv_nmos  w=2u      l=0.13u         $ off in standby
XT4       cold_p     awake      vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ XA2 off in standby
XU0       cold_top   pd         vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ off in standby
XU2       cold_top   cold_n     vss              rppd          w=2u      l=32u            $ cold part resistor
XU1       cold_n     cold_n     vss        vss   sg13_lv_nmos  w=1u      l=0.26u         $ n diode, leg length

* ----------------------------------------------------------------------------
* Difference diodes
* ----------------------------------------------------------------------------
* Subtracting at a sixth of the line current keeps the replica's share, which
* is most of what the core gives, out of the line branches.
* diff_n: sets vbp, 1/6.5 of the vbp line
XA1       diff_n     core_p     vdd        vdd   sg13_lv_pmos  w=8.01u   l=0.26u  ng=8    $ core share
XA2       diff_n     cold_p     vdd        vdd   sg13_lv_pmos  w=2.13u   l=0.26u         $ cold part
XA3       diff_n     stack_n    vss        vss   sg13_lv_nmos  w=18.8u   l=0.26u  ng=5    $ replica
XA4       diff_n     diff_n     vss        vss   sg13_lv_nmos  w=2u      l=0.26u  ng=2    $ diode, XO2 over 6.5
* diff_p: sets vbn, 1/6.5 of the vbn line
XB1       diff_p     core_m     vss        vss   sg13_lv_nmos  w=6.36u   l=0.26u  ng=3    $ core share
XB2       diff_p     cold_n     vss        vss   sg13_lv_nmos  w=0.634u  l=0.26u         $ cold part
XB3       diff_p     stack_p    vdd        vdd   sg13_lv_pmos  w=30u     l=0.26u  ng=8    $ replica
XB4       diff_p     diff_p     vdd        vdd   sg13_lv_pmos  w=3u      l=0.26u  ng=2    $ diode, XO1 over 6.5

* ----------------------------------------------------------------------------
* Output lines
* ----------------------------------------------------------------------------
* The p legs run 1.7 times harder than the n legs, as with the former core.
XO1       vbn        diff_p     vdd        vdd   sg13_lv_pmos  w=19.5u   l=0.26u  ng=13   $ 6.5 times XB4
XDn       vbn        vbn        vss        vss   sg13_lv_nmos  w=19.5u   l=0.26u  ng=7    $ 6.5 n enable units
XO2       vbp        diff_n     vss        vss   sg13_lv_nmos  w=13u     l=0.26u  ng=13   $ 6.5 times XA4
XDp       vbp        vbp        vdd        vdd   sg13_lv_pmos  w=39u     l=0.26u  ng=13   $ 6.5 p enable units

* Replica lines: the restart replica's own small output devices, each a
* 6.5th of the line's device above, into one enable unit. The replica's half
* stage kicks these diodes, never vbn and vbp (design review, finding M8).
XO1r      rbn        diff_p     vdd        vdd   sg13_lv_pmos  w=3u      l=0.26u  ng=2    $ XO1 over 6.5
XDnr      rbn        rbn        vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ one n enable unit
XO2r      rbp        diff_n     vss        vss   sg13_lv_nmos  w=2u      l=0.26u  ng=2    $ XO2 over 6.5
XDpr      rbp        rbp        vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u  ng=2    $ one p enable unit

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A long device leaks about 0.3 uA into core_n while awake, so the
* zero-current state is never stable. XM7 copies a quarter of XM1's current
* against a copy of the cold part in XM6, so low sits near vss whenever the
* core runs, far from the nand's trip point at every corner, and near vdd
* only while the core is off. The former sense, an inverter on core_n, sat at
* its trip point at ff with wcs resistors and kept the bias ringing.
XM5       core_n     pd         vdd        vdd   sg13_lv_pmos  w=0.3u    l=20u            $ leak, under 1 % of the core
XM6       low        cold_p     vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.4u           $ pull-up, a copy of the cold part
XM7       low        core_n     vss        vss   sg13_lv_nmos  w=2.5u    l=0.26u         $ XM1 over 4
XM25      low        awake      vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ low high in standby
XM8       kick       low        vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ nand of low and awake
XM9       kick       awake      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ kick off in standby
XM10      core_n     kick       vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ drives core_n up
XM17      vss        kick       core_p     vdd   sg13_lv_pmos  w=4u      l=0.13u         $ pulls core_p to a threshold
XM11      kick       low        kick_stack vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake
XM12      kick_stack awake      vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* pd high grounds the n gate lines and lifts the p gate lines to vdd, which
* turns off the core, the mirrors and every leg. The stacks open at their
* switches.
XM13      awake      pd         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ pd inverter
XM14      awake      pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ pd inverter
XM15      vbn        pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds vbn in standby
XM16      vbp        awake      vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ lifts vbp in standby
XM18      core_n     pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds core_n in standby
XM19      core_p     awake      vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ lifts core_p in standby
XM24      core_m     pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds core_m in standby
XM26      diff_n     pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds diff_n in standby
XM27      diff_p     awake      vdd        vdd   sg13_lv_pmos  w=1u      l=0.13u         $ lifts diff_p in standby
XM20      rbn        pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ grounds rbn in standby
XM21      rbp        awake      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ lifts rbp in standby

* Wire loads
Cw1       vbn        vss        10f             $ wire estimate
Cw2       vbp        vss        10f             $ wire estimate
Cw3       source     vss        1f              $ wire estimate
Cw4       kick       vss        1f              $ wire estimate
Cw5       low        vss        0.5f            $ wire estimate
Cw6       core_n     vss        3f              $ wire estimate
Cw7       core_p     vss        3f              $ wire estimate
Cw8       rbn        vss        3f              $ wire estimate, to the replica
Cw9       rbp        vss        3f              $ wire estimate, to the replica
Cw10      core_m     vss        3f              $ wire estimate
Cw11      diff_n     vss        2f              $ wire estimate
Cw12      diff_p     vss        2f              $ wire estimate

.ends dco_bias
