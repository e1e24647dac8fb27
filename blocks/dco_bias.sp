* ----------------------------------------------------------------------------
* dco_bias.sp    speed-tracking bias for the DCO enable legs
* ----------------------------------------------------------------------------

.subckt dco_bias vbn vbp rbn rbp pd vdd vss

* The legs mirror a current of three parts into diodes at their own length.
* The ring's frequency goes only as the 0.15 to 0.38 power of its current,
* so the lines must carry at least 1.21 times at slow and 0.8 times at
* ss, 1.14 V, -40 C what they carry at fast. A
* constant-gm core gives a part that rises with heat. A replica of a p and
* an n diode and a resistor draws a current that rises where the devices
* are fast and with the supply, and its mirrors take it away. One diode and
* a resistor add a part that falls with heat and feeds the cold corners.

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
* A quarter of the former core, which drove the legs directly. The core's
* length sets its wake (0.6 um, as in the former core).
XM1       core_n     core_n     vss        vss   sg13_lv_nmos  w=16u     l=0.6u   ng=8    $ diode
XM2       core_p     core_n     source     vss   sg13_lv_nmos  w=64u     l=0.6u   ng=32   $ four times XM1
XR1       source     vss        vss              rppd          w=5.65u   l=11u           $ four times the former R
XM3       core_n     core_p     vdd        vdd   sg13_lv_pmos  w=27.5u   l=0.6u   ng=14   $ mirror into XM1
XM4       core_p     core_p     vdd        vdd   sg13_lv_pmos  w=27.5u   l=0.6u   ng=14   $ diode

* ----------------------------------------------------------------------------
* Speed replica and cold part
* ----------------------------------------------------------------------------
* The replica stack draws (vdd - Vgs,p - Vgs,n) / R. Its mirrors take away
* most of the core's share at typ, and more than all of it at fast, where
* the cold part then carries the line (estimate from mirror ratio sweeps).
XS0       stack_top  pd         vdd        vdd   sg13_lv_pmos  w=16u     l=0.13u  ng=8    $ off in standby
XS1       stack_p    stack_p    stack_top  vdd   sg13_lv_pmos  w=8u      l=0.26u  ng=4    $ p diode, leg length
XS2       stack_p    stack_n    vss              rppd          w=2u      l=4u            $ replica resistor
XS3       stack_n    stack_n    vss        vss   sg13_lv_nmos  w=4u      l=0.26u  ng=2    $ n diode, leg length
* The cold parts draw (vdd - Vgs) / R, one for each line. The p one's
* switch sits below its resistor, and XT4 lifts its gate line in standby,
* where XT3 would otherwise feed the grounded vbn.
XT1       cold_p     cold_p     vdd        vdd   sg13_lv_pmos  w=2u      l=0.26u         $ p diode, leg length
XT2       cold_p     cold_foot  vss              rppd          w=2u      l=32u           $ cold part resistor
XT0       cold_foot  awake      vss        vss   sg13_lv_nmos  w=2u      l=0.13u         $ off in standby
XT4       cold_p     awake      vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ XT3 off in standby
XU0       cold_top   pd         vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ off in standby
XU2       cold_top   cold_n     vss              rppd          w=2u      l=32u           $ cold part resistor
XU1       cold_n     cold_n     vss        vss   sg13_lv_nmos  w=1u      l=0.26u         $ n diode, leg length

* ----------------------------------------------------------------------------
* Output lines
* ----------------------------------------------------------------------------
* Each line is a diode at the legs' length, so that a leg unit carries the
* line's current over 6.5 at every corner. With 0.6 um diodes the legs'
* current rose 2.7 times from cold to hot where the core's rose 1.65 times.
* vbn diode: core share plus cold part less replica
XO1       vbn        core_p     vdd        vdd   sg13_lv_pmos  w=46.99u  l=0.6u   ng=27   $ core share, 1.71 times XM4
XT3       vbn        cold_p     vdd        vdd   sg13_lv_pmos  w=7.43u   l=0.26u  ng=4    $ cold part, 3.71 times XT1
XS4       vbn        stack_n    vss        vss   sg13_lv_nmos  w=17.95u  l=0.26u  ng=10   $ replica, 4.49 times XS3
XDn       vbn        vbn        vss        vss   sg13_lv_nmos  w=19.5u   l=0.26u  ng=7    $ 6.5 n enable units
* vbp diode: the same parts at 1.7 times the vbn line's current
* The p legs run 1.7 times harder than the n legs, as with the former
* core. With equal lines the fine band at fast grew from 9.3 to 10.5 % of
* the period, and the fine step there to 2.15 ps.
XO2       vbp        core_n     vss        vss   sg13_lv_nmos  w=52.2u   l=0.6u   ng=17   $ core share, 3.26 times XM1
XU3       vbp        cold_n     vss        vss   sg13_lv_nmos  w=5.82u   l=0.26u  ng=2    $ cold part, 5.82 times XU1
XS5       vbp        stack_p    vdd        vdd   sg13_lv_pmos  w=68.4u   l=0.26u  ng=23   $ replica, 8.55 times XS1
XDp       vbp        vbp        vdd        vdd   sg13_lv_pmos  w=39u     l=0.26u  ng=13   $ 6.5 p enable units

* Replica lines: the restart replica's own small output devices, each a
* 6.5th of the line's device above, into one enable unit. The replica's half
* stage kicks these diodes, never vbn and vbp (design review, finding M8).
XO1r      rbn        core_p     vdd        vdd   sg13_lv_pmos  w=7.23u   l=0.6u   ng=4    $ XO1 over 6.5
XT3r      rbn        cold_p     vdd        vdd   sg13_lv_pmos  w=1.14u   l=0.26u         $ XT3 over 6.5
XS4r      rbn        stack_n    vss        vss   sg13_lv_nmos  w=2.76u   l=0.26u  ng=2    $ XS4 over 6.5
XDnr      rbn        rbn        vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ one n enable unit
XO2r      rbp        core_n     vss        vss   sg13_lv_nmos  w=8.03u   l=0.6u   ng=3    $ XO2 over 6.5
XU3r      rbp        cold_n     vss        vss   sg13_lv_nmos  w=0.9u    l=0.26u         $ XU3 over 6.5
XS5r      rbp        stack_p    vdd        vdd   sg13_lv_pmos  w=10.52u  l=0.26u  ng=4    $ XS5 over 6.5
XDpr      rbp        rbp        vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u  ng=2    $ one p enable unit

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A long device leaks about 0.6 uA into core_n while awake, so the
* zero-current state is never stable. After pd falls, XM10 drives core_n up
* and XM17 pulls core_p down while core_n sits below about 0.35 V. XM17 is
* a pmos, so it lets go of core_p about a threshold above vss.
XM5       core_n     pd         vdd        vdd   sg13_lv_pmos  w=0.6u    l=20u           $ under 0.1 % of the bias
XM6       low        core_n     vdd        vdd   sg13_lv_pmos  w=0.3u    l=2u            $ weak, low threshold
XM7       low        core_n     vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ wins once core_n is up
XM8       kick       low        vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ nand of low and awake
XM9       kick       awake      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ kick off in standby
XM10      core_n     kick       vdd        vdd   sg13_lv_pmos  w=8u      l=0.13u         $ drives core_n up, fast start
XM17      vss        kick       core_p     vdd   sg13_lv_pmos  w=4u      l=0.13u         $ pulls core_p to a threshold
XM11      kick       low        kick_stack vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake
XM12      kick_stack awake      vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ nand of low and awake

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* pd high grounds core_n and vbn and lifts core_p and vbp to vdd, which turns
* off the core, the mirrors and every leg. The stacks open at their switches.
XM13      awake      pd         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ pd inverter
XM14      awake      pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ pd inverter
XM15      vbn        pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds vbn in standby
XM16      vbp        awake      vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ lifts vbp in standby
XM18      core_n     pd         vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ grounds core_n in standby
XM19      core_p     awake      vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ lifts core_p in standby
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

.ends dco_bias
