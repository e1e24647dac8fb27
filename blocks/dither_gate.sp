* ----------------------------------------------------------------------------
* dither_gate.sp    first-order sigma-delta driving the dither cell
* ----------------------------------------------------------------------------

.subckt dither_gate osc frac0 frac1 frac2 frac3 run dith vdd vss

* The accumulator is a ripple adder of mirror carry gates whose polarity
* alternates from bit to bit. Each sum is computed in the first stage of its
* TSPC flop from the inputs and the carry out of its own bit, so bits 0, 1
* and 3 store their complement and bit 2 its true value. The carry out of
* bit 3 is the first stage of the dith flop.
*
* The carry from bit 1 to bit 2 is registered, because the full ripple does
* not settle in one cycle at 1.2 GHz and the slow corner. Bits 2 and 3 then
* add it one cycle late. Every run of 16 cycles from the second cycle after
* start still carries exactly frac dither cycles.

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
* The clocked gates load their clock by an amount that follows the state of
* the accumulator. Fed straight from osc, that moved the osc edge from cycle
* to cycle. Each clock net is driven from osc by two inverters, so osc sees
* small gates whose load never changes.
*
* The dith flop has its own clock, skewed towards the rising edge, so that
* dith still settles within 30 % of a 1.2 GHz period at the slow corner. It
* rises about 60 ps ahead of the accumulator clock. That widens the hold
* margin of the dith flop, and carry4_bar still settles long before it.
XMc1  clock_bar       osc             vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u  $ small load on osc
XMc2  clock_bar       osc             vss  vss sg13_lv_nmos w=1.2u  l=0.13u  $ small load on osc
XMc3  clock           clock_bar       vdd  vdd sg13_lv_pmos w=8u    l=0.13u  ng=2  $ 18 um of clocked gates
XMc4  clock           clock_bar       vss  vss sg13_lv_nmos w=4u    l=0.13u  ng=2  $ 18 um of clocked gates
XMc5  dith_clock_bar  osc             vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ low threshold, early on osc rise
XMc6  dith_clock_bar  osc             vss  vss sg13_lv_nmos w=2u    l=0.13u  $ low threshold, early on osc rise
XMc7  dith_clock      dith_clock_bar  vdd  vdd sg13_lv_pmos w=6u    l=0.13u  ng=2  $ fast rise into 8 um
XMc8  dith_clock      dith_clock_bar  vss  vss sg13_lv_nmos w=1.5u  l=0.13u  $ weak, only the rise is timed

* ----------------------------------------------------------------------------
* Run control
* ----------------------------------------------------------------------------
* While run is low osc and clock are low, so every flop output floats and is
* forced to the cleared state: accumulator zero, dith low.

XM1   stop            run             vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ reset gates only
XM2   stop            run             vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ reset gates only
XM3   acc0_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM4   acc1_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM5   acc2            stop            vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ node floats while stopped
XM6   acc3_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM7   dith_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM8   held_carry2_bar run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped

* ----------------------------------------------------------------------------
* Fraction complements for bits 0 and 2
* ----------------------------------------------------------------------------
XM9   frac0_bar       frac0           vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ static input
XM10  frac0_bar       frac0           vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ static input
XM11  frac2_bar       frac2           vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ static input
XM12  frac2_bar       frac2           vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ static input

* ----------------------------------------------------------------------------
* Bit 0: stores acc0_bar
* ----------------------------------------------------------------------------

* carry1 = acc0 frac0
XM13  c1a             acc0_bar        vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ two pmos in series
XM14  carry1          frac0_bar       c1a  vdd sg13_lv_pmos w=2u    l=0.13u  $ two pmos in series
XM15  carry1          acc0_bar        vss  vss sg13_lv_nmos w=1u    l=0.13u  $ NOR pull-down
XM16  carry1          frac0_bar       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ NOR pull-down

* sum: ~(acc0 frac0_bar + acc0_bar frac0)
XM17  s0a             acc0            vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM18  s0a             frac0_bar       vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM19  s0b             acc0_bar        s0a  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM20  s0b             frac0           s0a  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM21  sum0            clock           s0b  vdd sg13_lv_pmos w=1u    l=0.13u  $ clock next to the output
XM22  sum0            acc0            s0d  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM23  s0d             frac0_bar       vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM24  sum0            acc0_bar        s0c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM25  s0c             frac0           vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series

* ----------------------------------------------------------------------------
* Bit 1: stores acc1_bar
* ----------------------------------------------------------------------------

* carry2_bar = ~maj(acc1, frac1, carry1), first stage of the carry flop
XM26  carry2_bar      acc1            c2a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM27  c2a             frac1           vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM28  carry2_bar      carry1          c2b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM29  c2b             acc1            vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM30  c2b             frac1           vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM31  c2e             acc1            c2c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM32  c2c             frac1           vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM33  c2e             carry1          c2d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM34  c2d             acc1            vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM35  carry2_bar      clock           c2e  vdd sg13_lv_pmos w=3u    l=0.13u  $ clock next to the output
XM36  c2d             frac1           vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc1 + frac1 + carry1) carry2_bar + acc1 frac1 carry1)
XM37  sum1            carry2_bar      s1a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM38  s1a             acc1            vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM39  s1a             frac1           vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM40  s1a             carry1          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM41  sum1            acc1            s1b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM42  s1b             frac1           s1c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM43  s1c             carry1          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM44  sum1            clock           s1d  vdd sg13_lv_pmos w=1u    l=0.13u  $ clock next to the output
XM45  s1d             carry2_bar      s1e  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM46  s1e             acc1            vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM47  s1e             frac1           vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM48  s1e             carry1          vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM49  s1d             acc1            s1f  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series
XM50  s1f             frac1           s1g  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series
XM51  s1g             carry1          vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series

* ----------------------------------------------------------------------------
* Bit 2: stores acc2
* ----------------------------------------------------------------------------

* carry3 = ~maj(acc2_bar, frac2_bar, held_carry2_bar)
XM52  carry3          acc2_bar        c3a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM53  c3a             frac2_bar       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM54  carry3          held_carry2_bar c3b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM55  c3b             acc2_bar        vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM56  c3b             frac2_bar       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM57  carry3          acc2_bar        c3c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM58  c3c             frac2_bar       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM59  carry3          held_carry2_bar c3d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM60  c3d             acc2_bar        vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM61  c3d             frac2_bar       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc2_bar + frac2_bar + held_carry2_bar) carry3 + acc2_bar frac2_bar held_carry2_bar)
XM62  sum2            carry3          s2a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM63  s2a             acc2_bar        vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM64  s2a             frac2_bar       vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM65  s2a             held_carry2_bar vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM66  sum2            acc2_bar        s2b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM67  s2b             frac2_bar       s2c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM68  s2c             held_carry2_bar vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM69  sum2            clock           s2d  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ clock next to the output
XM70  s2d             carry3          s2e  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM71  s2e             acc2_bar        vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM72  s2e             frac2_bar       vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM73  s2e             held_carry2_bar vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM74  s2d             acc2_bar        s2f  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM75  s2f             frac2_bar       s2g  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM76  s2g             held_carry2_bar vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series

* ----------------------------------------------------------------------------
* Bit 3 and the dith flop
* ----------------------------------------------------------------------------

* carry4_bar = ~maj(acc3, frac3, carry3), first stage of the dith flop
XM77  carry4_bar      acc3            c4a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM78  c4a             frac3           vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM79  carry4_bar      carry3          c4b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM80  c4b             acc3            vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM81  c4b             frac3           vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM82  carry4_bar      dith_clock      c4e  vdd sg13_lv_pmos w=2u    l=0.13u  $ clock next to the output
XM83  c4e             acc3            c4c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM84  c4c             frac3           vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM85  c4e             carry3          c4d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM86  c4d             acc3            vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM87  c4d             frac3           vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc3 + frac3 + carry3) carry4_bar + acc3 frac3 carry3)
XM88  sum3            carry4_bar      s3a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM89  s3a             acc3            vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM90  s3a             frac3           vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM91  s3a             carry3          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM92  sum3            acc3            s3b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM93  s3b             frac3           s3c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM94  s3c             carry3          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM95  sum3            clock           s3d  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ clock next to the output
XM96  s3d             carry4_bar      s3e  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM97  s3e             acc3            vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM98  s3e             frac3           vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM99  s3e             carry3          vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM100 s3d             acc3            s3f  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM101 s3f             frac3           s3g  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM102 s3g             carry3          vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series

* ----------------------------------------------------------------------------
* Second stages, precharged, one shared foot
* ----------------------------------------------------------------------------
XM103 eval0           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM104 eval1           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM105 eval2           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM106 eval3           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM107 eval4           dith_clock      vdd  vdd sg13_lv_pmos w=0.75u l=0.13u  $ precharge
XM108 eval0           sum0            foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM109 eval1           sum1            foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM110 eval2           sum2            foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM111 eval3           sum3            foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM112 eval4           carry4_bar      foot_dith vss sg13_lv_nmos w=2u l=0.13u  $ own foot, fast dith
XM113 eval5           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM114 eval5           carry2_bar      foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM115 foot            clock           vss  vss sg13_lv_nmos w=4u    l=0.13u  $ shared by five branches
XM144 foot_dith       dith_clock      vss  vss sg13_lv_nmos w=3u    l=0.13u  $ dith branch alone, fast dith

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
XM116 acc0_bar        eval0           vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u  $ six gate loads
XM117 acc0_bar        eval0           o0   vss sg13_lv_nmos w=0.9u  l=0.13u  $ six gate loads
XM118 o0              clock           vss  vss sg13_lv_nmos w=0.9u  l=0.13u  $ six gate loads
XM119 acc1_bar        eval1           vdd  vdd sg13_lv_pmos w=0.8u  l=0.13u  $ inverter load
XM120 acc1_bar        eval1           o1   vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM121 o1              clock           vss  vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM122 acc2            eval2           vdd  vdd sg13_lv_pmos w=0.8u  l=0.13u  $ inverter load
XM123 acc2            eval2           o2   vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM124 o2              clock           vss  vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM125 acc3_bar        eval3           vdd  vdd sg13_lv_pmos w=0.8u  l=0.13u  $ inverter load
XM126 acc3_bar        eval3           o3   vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM127 o3              clock           vss  vss sg13_lv_nmos w=0.6u  l=0.13u  $ inverter load
XM128 dith_bar        eval4           vdd  vdd sg13_lv_pmos w=3.2u  l=0.13u  $ fast dith fall
XM129 dith_bar        eval4           o4   vss sg13_lv_nmos w=2.4u  l=0.13u  $ fast dith rise
XM130 held_carry2_bar eval5           vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u  $ eight gate loads
XM131 held_carry2_bar eval5           o5   vss sg13_lv_nmos w=0.9u  l=0.13u  $ eight gate loads
XM132 o5              clock           vss  vss sg13_lv_nmos w=0.9u  l=0.13u  $ eight gate loads
XM133 o4              dith_clock      vss  vss sg13_lv_nmos w=2.4u  l=0.13u  $ fast dith rise

* ----------------------------------------------------------------------------
* Complements of the stored bits and the dith driver
* ----------------------------------------------------------------------------
* dith is driven statically because the dither cell couples the ring swing
* into it.
XM134 acc0            acc0_bar        vdd  vdd sg13_lv_pmos w=0.8u  l=0.13u  $ two gate loads
XM135 acc0            acc0_bar        vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two gate loads
XM136 acc1            acc1_bar        vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ ten gate loads
XM137 acc1            acc1_bar        vss  vss sg13_lv_nmos w=0.8u  l=0.13u  $ ten gate loads
XM138 acc2_bar        acc2            vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ ten gate loads
XM139 acc2_bar        acc2            vss  vss sg13_lv_nmos w=0.8u  l=0.13u  $ ten gate loads
XM140 acc3            acc3_bar        vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ ten gate loads
XM141 acc3            acc3_bar        vss  vss sg13_lv_nmos w=0.8u  l=0.13u  $ ten gate loads
XM142 dith            dith_bar        vdd  vdd sg13_lv_pmos w=4u    l=0.13u  $ dither cell and wire
XM143 dith            dith_bar        vss  vss sg13_lv_nmos w=3u    l=0.13u  $ dither cell and wire

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1   osc             vss  0.5f  $ wire estimate
Cw2   acc0_bar        vss  1f    $ wire estimate
Cw3   acc1            vss  1.5f  $ wire estimate
Cw4   acc2_bar        vss  1.5f  $ wire estimate
Cw5   acc3            vss  1.5f  $ wire estimate
Cw6   carry1          vss  1f    $ wire estimate
Cw7   carry2_bar      vss  1f    $ wire estimate
Cw8   carry3          vss  1f    $ wire estimate
Cw9   carry4_bar      vss  1f    $ wire estimate
Cw10  dith            vss  2f    $ wire estimate
Cw11  foot            vss  0.5f  $ wire estimate
Cw12  stop            vss  1.5f  $ wire estimate
Cw13  clock_bar       vss  0.5f  $ wire estimate
Cw14  clock           vss  3f    $ wire estimate
Cw15  dith_clock_bar  vss  0.5f  $ wire estimate
Cw16  dith_clock      vss  1.5f  $ wire estimate
Cw17  foot_dith       vss  0.5f  $ wire estimate

.ends dither_gate
