* ----------------------------------------------------------------------------
* bbpd.sp    sense-amplifier bang-bang phase detector
* ----------------------------------------------------------------------------

.subckt bbpd ref_clk div_clk late vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
* The sense amplifier compares the buffered divided edge with a buffered copy
* of the reference edge, not with a fixed level. The two ramps are equal at
* zero time difference, so the decision point is set by symmetry and not by
* the amplifier's integration time. Both ramps come from identical inverter
* chains with identical loads, two stages longer than the amplifier's clock,
* so that the tail is fully on and the reset devices are off before the
* ramps arrive. A tail that turned on with the ramps left the decision to
* charge sharing and moved the flip by 6 ps between corners.

* amplifier clock
XM1   clk_b      ref_clk    vss        vss   sg13_lv_nmos  w=2u     l=0.13u    $ fast fall: tail, resets, delay line
XM2   clk_b      ref_clk    vdd        vdd   sg13_lv_pmos  w=2u     l=0.13u    $ rise is not timed

* compared reference ramp, falling
XM3   ref_1      ref_clk    vss        vss   sg13_lv_nmos  w=2u     l=0.13u    $ strong, less slew dependence
XM4   ref_1      ref_clk    vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ weak, only resets the chain
XM5   ref_2      ref_1      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ balanced stage, delay
XM6   ref_2      ref_1      vdd        vdd   sg13_lv_pmos  w=1u     l=0.13u    $ balanced with XM5
XM7   ref_cmp    ref_2      vss        vss   sg13_lv_nmos  w=1u     l=0.13u    $ one input gate and wire
XM8   ref_cmp    ref_2      vdd        vdd   sg13_lv_pmos  w=2u     l=0.13u    $ balanced with XM7

* compared divided ramp, falling
XM9   div_1      div_clk    vss        vss   sg13_lv_nmos  w=2u     l=0.13u    $ copy of XM3
XM10  div_1      div_clk    vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ copy of XM4
XM11  div_2      div_1      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ copy of XM5
XM12  div_2      div_1      vdd        vdd   sg13_lv_pmos  w=1u     l=0.13u    $ copy of XM6
XM13  div_cmp    div_2      vss        vss   sg13_lv_nmos  w=1u     l=0.13u    $ copy of XM7
XM14  div_cmp    div_2      vdd        vdd   sg13_lv_pmos  w=2u     l=0.13u    $ copy of XM8

* ----------------------------------------------------------------------------
* Sense amplifier
* ----------------------------------------------------------------------------
* pMOS input, reset low while ref_clk is low. out_p rises when the divided
* ramp falls first (divided edge early), out_n when the reference ramp does
* (divided edge late).
XM15  tail       clk_b      vdd        vdd   sg13_lv_pmos  w=4u     l=0.13u    $ tail
XM16  side_p     div_cmp    tail       vdd   sg13_lv_pmos  w=4u     l=0.13u    $ input pair, 4 mV sigma
XM17  side_n     ref_cmp    tail       vdd   sg13_lv_pmos  w=4u     l=0.13u    $ equal to XM16
XM18  out_p      out_n      side_p     vdd   sg13_lv_pmos  w=2u     l=0.13u    $ cross-coupled pair
XM19  out_n      out_p      side_n     vdd   sg13_lv_pmos  w=2u     l=0.13u    $ equal to XM18
XM20  out_p      out_n      vss        vss   sg13_lv_nmos  w=1u     l=0.13u    $ cross-coupled load
XM21  out_n      out_p      vss        vss   sg13_lv_nmos  w=1u     l=0.13u    $ equal to XM20
XM22  out_p      clk_b      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ reset
XM23  out_n      clk_b      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ reset
XM24  side_p     clk_b      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ reset, clears memory
XM25  side_n     clk_b      vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ reset, clears memory

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* The amplifier's outputs see two equal inverters, never the latch itself.
* A latch input's capacitance depends on the state the latch holds, which
* loaded out_p and out_n unequally and moved the flip by the last decision.
XM26  set_p      out_p      vss        vss   sg13_lv_nmos  w=0.3u   l=0.13u    $ isolates out_p
XM27  set_p      out_p      vdd        vdd   sg13_lv_pmos  w=0.6u   l=0.13u    $ balanced with XM26
XM28  set_n      out_n      vss        vss   sg13_lv_nmos  w=0.3u   l=0.13u    $ copy of XM26
XM29  set_n      out_n      vdd        vdd   sg13_lv_pmos  w=0.6u   l=0.13u    $ copy of XM27

* raw_late = nand(set_n, raw_early), raw_early = nand(set_p, raw_late)
XM30  raw_late   set_n      vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ set on out_n high
XM31  raw_late   raw_early  vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ hold
XM32  raw_late   set_n      stack_n    vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ series pair
XM33  stack_n    raw_early  vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ series pair
XM34  raw_early  set_p      vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ set on out_p high
XM35  raw_early  raw_late   vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ hold
XM36  raw_early  set_p      stack_p    vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ series pair
XM37  stack_p    raw_late   vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ series pair

* ----------------------------------------------------------------------------
* Retiming clock, 1.3 to 2.3 ns after the reference rise
* ----------------------------------------------------------------------------
* The delay line hangs on clk_b, not on ref_clk, whose edge must match the
* divided edge. rppd, not rhigh, because rhigh moves by -2300 ppm/K on top
* of its 25 % spread, which put the retiming edge at 2.95 ns at ss, 1.14 V
* and -40 C.
XR1   clk_b      slow       vss        rppd      w=0.5u   l=48u        $ 25 kohm, 170 ppm/K
XC1   slow       vss                   cap_cmim  w=6.7u   l=6.7u       $ 68 fF, tau 1.7 ns
XM38  delay_1    slow       vss        vss   sg13_lv_nmos  w=0.3u   l=0.13u    $ small, slow input ramp
XM39  delay_1    slow       vdd        vdd   sg13_lv_pmos  w=0.6u   l=0.13u    $ balanced with XM38
XM40  delay_2    delay_1    vss        vss   sg13_lv_nmos  w=0.3u   l=0.13u    $ restores the edge
XM41  delay_2    delay_1    vdd        vdd   sg13_lv_pmos  w=0.6u   l=0.13u    $ balanced with XM40
XM42  late_clk   delay_2    vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ sharp edge for the flop
XM43  late_clk   delay_2    vdd        vdd   sg13_lv_pmos  w=1u     l=0.13u    $ balanced with XM42

* ----------------------------------------------------------------------------
* Retiming flop, true single-phase clock
* ----------------------------------------------------------------------------
XM44  flop_x1    raw_late   vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ first stage
XM45  flop_n1    late_clk   flop_x1    vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ first stage clock
XM46  flop_n1    raw_late   vss        vss   sg13_lv_nmos  w=0.3u   l=0.13u    $ first stage
XM47  flop_n2    late_clk   vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ precharge
XM48  flop_n2    flop_n1    flop_x2    vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ evaluate
XM49  flop_x2    late_clk   vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ evaluate clock
XM50  flop_q_b   flop_n2    vdd        vdd   sg13_lv_pmos  w=0.5u   l=0.13u    $ output stage
XM51  flop_q_b   late_clk   flop_x3    vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ output stage clock
XM52  flop_x3    flop_n2    vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ output stage
XM53  late       flop_q_b   vss        vss   sg13_lv_nmos  w=0.5u   l=0.13u    $ output to the logic
XM54  late       flop_q_b   vdd        vdd   sg13_lv_pmos  w=1u     l=0.13u    $ balanced with XM53
* flop_q_b keeps its level by charge alone while late_clk is low. With
* ref_clk low at Newton's operating point it sat at 0.86 V at fast, and the
* output inverter drew current through both devices. A weak keeper from
* late holds it at a rail.
XM55  flop_q_b   late       vdd        vdd   sg13_lv_pmos  w=0.15u  l=1u       $ weak keeper, loses to the output stage
XM56  flop_q_b   late       vss        vss   sg13_lv_nmos  w=0.15u  l=1u       $ weak keeper, loses to the output stage

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1   clk_b     vss   1.5f    $ wire estimate
Cw2   ref_1     vss   0.5f    $ wire estimate
Cw3   ref_2     vss   0.5f    $ wire estimate
Cw4   ref_cmp   vss   1f      $ wire estimate
Cw5   div_1     vss   0.5f    $ wire estimate
Cw6   div_2     vss   0.5f    $ wire estimate
Cw7   div_cmp   vss   1f      $ wire estimate
Cw8   tail      vss   0.3f    $ wire estimate
Cw9   side_p    vss   0.3f    $ wire estimate
Cw10  side_n    vss   0.3f    $ wire estimate
Cw11  out_p     vss   0.5f    $ wire estimate
Cw12  out_n     vss   0.5f    $ wire estimate
Cw13  raw_late  vss   0.5f    $ wire estimate
Cw21  set_p     vss   0.3f    $ wire estimate
Cw22  set_n     vss   0.3f    $ wire estimate
Cw14  raw_early vss   0.5f    $ wire estimate
Cw15  slow      vss   0.5f    $ wire estimate
Cw16  late_clk  vss   0.5f    $ wire estimate
Cw23  delay_1   vss   0.3f    $ wire estimate
Cw24  delay_2   vss   0.3f    $ wire estimate
Cw17  flop_n1   vss   0.3f    $ wire estimate
Cw18  flop_n2   vss   0.3f    $ wire estimate
Cw19  flop_q_b  vss   0.3f    $ wire estimate
Cw20  late      vss   1f      $ wire estimate

.ends bbpd
