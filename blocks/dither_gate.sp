* ----------------------------------------------------------------------------
* dither_gate.sp    code register and sigma-delta of the DCO bank
* ----------------------------------------------------------------------------

.subckt dither_gate osc fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5
+ frac0 frac1 frac2 frac3 load run f0 f1 f2 f3 f4 f5 dith vdd vss

* The logic toggles load at every fall of ref_clk, at the fall at which the
* fine code and the fraction may change. Two flops on the osc rise take load
* into the osc domain, and a third delays it by one more cycle. While the
* first two differ, the fraction's latches take the new code. One cycle
* later, in the osc low phase while the second and third differ, the fine
* bits' latches take it, and at the next osc rise clocked output stages
* pass the fine bits to the bank, on the edge that also moves dith. The
* code bus has then been settled for at least one and a half osc cycles.
* While run is low, and until the first osc rise after it rises, the
* latches and output stages stay open, so f follows fine_in and a restart
* uses the present code.
*
* The accumulator is a ripple adder of mirror carry gates whose polarity
* alternates from bit to bit. Each sum is computed in the first stage of its
* TSPC flop from the inputs and the carry out of its own bit, so bits 0, 1
* and 3 store their complement and bit 2 its true value. The carry out of
* bit 3 is the first stage of the dith flop.
*
* The carry from bit 1 to bit 2 is registered, because the full ripple does
* not settle in one cycle at 1.2 GHz and the slow corner. Frac bits 2 and 3
* pass through flops on the same clock, so the upper half adds them one
* cycle late together with the carry they belong to. The accumulator is
* then a plain 4-bit one whose upper half runs a cycle behind, and dith is
* its carry (design notes on the dither carry at a code change and on the
* upper fraction's register).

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
XMc3  clock           clock_bar       vdd  vdd sg13_lv_pmos w=8u    l=0.13u  ng=2  $ 23 um of clocked gates
XMc4  clock           clock_bar       vss  vss sg13_lv_nmos w=4u    l=0.13u  ng=2  $ 23 um of clocked gates
XMc5  dith_clock_bar  osc             vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u  $ low threshold, early on osc rise
XMc6  dith_clock_bar  osc             vss  vss sg13_lv_nmos w=3u    l=0.13u  $ low threshold, early on osc rise
XMc7  dith_clock      dith_clock_bar  vdd  vdd sg13_lv_pmos w=6u    l=0.13u  ng=2  $ fast rise into 8 um
XMc8  dith_clock      dith_clock_bar  vss  vss sg13_lv_nmos w=1.5u  l=0.13u  $ weak, only the rise is timed

* ----------------------------------------------------------------------------
* Run control
* ----------------------------------------------------------------------------
* While run is low osc and clock are low, so every flop output floats. The
* accumulator's are forced to the cleared state, accumulator zero and dith
* low, and the fraction's flops follow their latches.

XM1   stop            run             vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ reset gates only
XM2   stop            run             vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ reset gates only
XM3   acc0_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM4   acc1_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM5   acc2            stop            vss  vss sg13_lv_nmos w=0.3u  l=0.13u  $ node floats while stopped
XM6   acc3_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM7   dith_bar        run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
XM8   held_carry2_bar run             vdd  vdd sg13_lv_pmos w=0.4u  l=0.13u  $ node floats while stopped
* While stopped, waiting holds sync_clock high, so the synchronisers
* evaluate and keep their first and second stages by charge alone. Each
* first stage is grounded and each second stage lifted, which no device of
* the flop opposes whatever load is, so all three outputs sit low.
XM9   sync1_first     stop            vss  vss sg13_lv_nmos w=0.15u l=0.13u  $ node floats while stopped
XM10  sync2_first     stop            vss  vss sg13_lv_nmos w=0.15u l=0.13u  $ node floats while stopped
XM11  sync3_first     stop            vss  vss sg13_lv_nmos w=0.15u l=0.13u  $ node floats while stopped
XM12  sync1_second    run             vdd  vdd sg13_lv_pmos w=0.15u l=0.13u  $ node floats while stopped
XM145 sync2_second    run             vdd  vdd sg13_lv_pmos w=0.15u l=0.13u  $ node floats while stopped
XM146 sync3_second    run             vdd  vdd sg13_lv_pmos w=0.15u l=0.13u  $ node floats while stopped

* ----------------------------------------------------------------------------
* Code clock
* ----------------------------------------------------------------------------
* code_clock_bar falls on every osc rise and code_clock rises one stage
* later. They enable the output stages of the fine bits, which drive f from
* the code latches while osc is high. While waiting they hold the output
* stages on, so f follows fine_in.
XMq1   code_clock_bar  osc             vss          vss  sg13_lv_nmos w=6u    l=0.13u   $ timed fall on osc rise
XMq2   code_clock_bar  waiting         vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ on while waiting
XMq3   code_clock_up   waiting         vdd          vdd  sg13_lv_pmos w=4u    l=0.13u   $ NOR pull-up
XMq4   code_clock_bar  osc             code_clock_up vdd  sg13_lv_pmos w=4u    l=0.13u   $ NOR pull-up
XMq5   code_clock      code_clock_bar  vdd          vdd  sg13_lv_pmos w=8u    l=0.13u   $ timed rise
XMq6   code_clock      code_clock_bar  vss          vss  sg13_lv_nmos w=4u    l=0.13u   $ output stages
* The synchroniser flops have a clock of their own. On code_clock they
* delayed the nmos enables, and with the third flop the falling fine bits
* trailed the rising ones by up to 12.8 ps at slow.
XMq7   sync_clock      code_clock_bar  vdd          vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ three flops, untimed
XMq8   sync_clock      code_clock_bar  vss          vss  sg13_lv_nmos w=0.8u  l=0.13u   $ three flops, untimed

* ----------------------------------------------------------------------------
* Load synchroniser
* ----------------------------------------------------------------------------
* Flop 1 takes load on the osc rise and flop 2 takes flop 1 one cycle later,
* flop 3 flop 2 a cycle after that.
* All are TSPC flops with inverted outputs, so a toggle shows as equal
* outputs, and toggle settles within half a cycle.
* flop 1
XMs1a  sync1_up        load            vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs1b  sync1_first     sync_clock      sync1_up     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs1c  sync1_first     load            vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ transparent while osc low
XMs1d  sync1_second    sync_clock      vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ precharge
XMs1e  sync1_second    sync1_first     sync1_foot   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs1f  sync1_foot      sync_clock      vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs1g  sync1_bar       sync1_second    vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ output stage
XMs1h  sync1_bar       sync_clock      sync1_low    vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
XMs1i  sync1_low       sync1_second    vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
* flop 2
XMs2a  sync2_up        sync1_bar       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs2b  sync2_first     sync_clock      sync2_up     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs2c  sync2_first     sync1_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ transparent while osc low
XMs2d  sync2_second    sync_clock      vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ precharge
XMs2e  sync2_second    sync2_first     sync2_foot   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs2f  sync2_foot      sync_clock      vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs2g  sync2_bar       sync2_second    vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ output stage
XMs2h  sync2_bar       sync_clock      sync2_low    vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
XMs2i  sync2_low       sync2_second    vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
* flop 3
XMs5a  sync3_up        sync2_bar       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs5b  sync3_first     sync_clock      sync3_up     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while osc low
XMs5c  sync3_first     sync2_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ transparent while osc low
XMs5d  sync3_second    sync_clock      vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ precharge
XMs5e  sync3_second    sync3_first     sync3_foot   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs5f  sync3_foot      sync_clock      vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ evaluate on osc rise
XMs5g  sync3_bar       sync3_second    vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ output stage
XMs5h  sync3_bar       sync_clock      sync3_low    vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
XMs5i  sync3_low       sync3_second    vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ output stage
* true outputs
XMs3p  sync1           sync1_bar       vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ gate loads only
XMs3n  sync1           sync1_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ gate loads only
XMs4p  sync2           sync2_bar       vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ gate loads only
XMs4n  sync2           sync2_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ gate loads only
XMs6p  sync3           sync3_bar       vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ gate loads only
XMs6n  sync3           sync3_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ gate loads only
* toggle = ~((sync1 + sync2) (sync1_bar + sync2_bar))
XMe1   toggle_down     sync1           vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe2   toggle_down     sync2           vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe3   toggle          sync1_bar       toggle_down  vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe4   toggle          sync2_bar       toggle_down  vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe5   toggle_up1      sync1           vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe6   toggle          sync2           toggle_up1   vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe7   toggle_up2      sync1_bar       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe8   toggle          sync2_bar       toggle_up2   vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
* toggle_late = ~((sync2 + sync3) (sync2_bar + sync3_bar)), one cycle later
XMe9   late_down       sync2           vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe10  late_down       sync3           vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe11  toggle_late     sync2_bar       late_down    vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe12  toggle_late     sync3_bar       late_down    vss  sg13_lv_nmos w=0.5u  l=0.13u   $ two in series
XMe13  late_up1        sync2           vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe14  toggle_late     sync3           late_up1     vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe15  late_up2        sync2_bar       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMe16  toggle_late     sync3_bar       late_up2     vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series

* ----------------------------------------------------------------------------
* Latch windows
* ----------------------------------------------------------------------------
* frac_open holds the fraction's latches open for the whole cycle in which
* the first two flops differ. It opens well after the osc rise that sampled
* the accumulator, so the fraction settles about a cycle ahead of the rise
* that adds bits 0 and 1. Flops on the clock then give frac bits 2 and 3 to
* the upper half one cycle later, with the carry they belong to. Latched in
* the osc low phase after the late toggle, those two bits moved the carry
* into bit 3 only 84 ps before the osc rise at slow, and a change from frac
* 15 to frac 0 left one dith pulse at frac 0. open_late opens in the osc low
* phase after the late toggle, for the fine bits, and the output stages pass
* them on at the next osc rise. waiting is set while run is low and cleared
* by the first clock rise after run rises. A half keeper holds it high over
* the half reference period between the rise of run and the restart. While
* it is set, the latches are open and the fraction's flops follow them.
XMw1   waiting         run             vdd          vdd  sg13_lv_pmos w=0.3u  l=0.13u   $ set while stopped
XMw2   waiting         clock           vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ cleared by the first clock
XMw3   waiting_bar     waiting         vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ gate loads only
XMw4   waiting_bar     waiting         vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ gate loads only
XMw5   waiting         waiting_bar     vdd          vdd  sg13_lv_pmos w=0.15u l=0.5u    $ half keeper, loses to XMw2
* frac_open_bar = ~(waiting + toggle)
XMo2   frac_open_bar   toggle          vss          vss  sg13_lv_nmos w=0.5u  l=0.13u   $ untimed
XMo3   frac_open_bar   waiting         vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ open while waiting
XMo5   frac_open_up    toggle          vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMo6   frac_open_bar   waiting         frac_open_up vdd  sg13_lv_pmos w=1u    l=0.13u   $ two in series
XMo7   frac_open       frac_open_bar   vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ four pass gates
XMo8   frac_open       frac_open_bar   vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ four pass gates
* open_late_bar = ~(waiting + clock_bar toggle_late)
XMl1   open_late_bar   clock_bar       late_open_down vss sg13_lv_nmos w=2u  l=0.13u   $ timed fall on osc fall
XMl2   late_open_down  toggle_late     vss          vss  sg13_lv_nmos w=2u    l=0.13u   $ settled half a cycle early
XMl3   open_late_bar   waiting         vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ open while waiting
XMl4   late_open_up    clock_bar       vdd          vdd  sg13_lv_pmos w=1.5u  l=0.13u   $ close on osc rise
XMl5   late_open_up    toggle_late     vdd          vdd  sg13_lv_pmos w=1.5u  l=0.13u   $ close on osc rise
XMl6   open_late_bar   waiting         late_open_up vdd  sg13_lv_pmos w=3u    l=0.13u   $ close on osc rise
XMl7   open_late       open_late_bar   vdd          vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ pass nmos gates
XMl8   open_late       open_late_bar   vss          vss  sg13_lv_nmos w=0.6u  l=0.13u   $ pass nmos gates

* ----------------------------------------------------------------------------
* Code latches and output stages
* ----------------------------------------------------------------------------
* Each bit is a pass gate from its pin, a store with a weak keeper and an
* inverter. The code bus has settled before the latch opens, or early in a
* window of a whole cycle for the fraction, so none of this is timed. Each
* fine bit then has a clocked output stage that drives f while osc is high,
* and f holds its charge while osc is low. The output stages scale with the
* bank's code inverter that each one drives. Their enables are the timed
* devices and their data devices are twice as wide. The pmos enable turns on
* one stage ahead of the nmos, so it is the weaker. The nmos side is a
* further 7 % narrower, so the falling bits leave a few picoseconds after
* the rising ones. The bank's two inverters pass a falling bit about 5 ps
* faster than a rising one, and at typ the falling bits' charge reached
* ring2 first, which made the period at a change from fine 32 to fine 31
* with dith about 0.9 ps long (design note on the upper fraction's
* register).
* Fine bit 0, output scale 1
XMt0n  fine_in0        open_late       fine_store0  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt0p  fine_in0        open_late_bar   fine_store0  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi0p  fine_bar0       fine_store0     vdd          vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ output stage gates
XMi0n  fine_bar0       fine_store0     vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ output stage gates
XMk0p  fine_store0     fine_bar0       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk0n  fine_store0     fine_bar0       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd0a  fine_up0        fine_bar0       vdd          vdd  sg13_lv_pmos w=1u    l=0.13u   $ data, twice the enable
XMd0b  f0              code_clock_bar  fine_up0     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ enable, one stage early
XMd0c  f0              code_clock      fine_down0   vss  sg13_lv_nmos w=0.42u l=0.13u   $ enable, bank code inverter
XMd0d  fine_down0      fine_bar0       vss          vss  sg13_lv_nmos w=0.84u l=0.13u   $ data, twice the enable
* Fine bit 1, output scale 1.2
XMt1n  fine_in1        open_late       fine_store1  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt1p  fine_in1        open_late_bar   fine_store1  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi1p  fine_bar1       fine_store1     vdd          vdd  sg13_lv_pmos w=0.72u l=0.13u   $ output stage gates
XMi1n  fine_bar1       fine_store1     vss          vss  sg13_lv_nmos w=0.36u l=0.13u   $ output stage gates
XMk1p  fine_store1     fine_bar1       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk1n  fine_store1     fine_bar1       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd1a  fine_up1        fine_bar1       vdd          vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ data, twice the enable
XMd1b  f1              code_clock_bar  fine_up1     vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ enable, one stage early
XMd1c  f1              code_clock      fine_down1   vss  sg13_lv_nmos w=0.5u  l=0.13u   $ enable, bank code inverter
XMd1d  fine_down1      fine_bar1       vss          vss  sg13_lv_nmos w=1u    l=0.13u   $ data, twice the enable
* Fine bit 2, output scale 1.6
XMt2n  fine_in2        open_late       fine_store2  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt2p  fine_in2        open_late_bar   fine_store2  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi2p  fine_bar2       fine_store2     vdd          vdd  sg13_lv_pmos w=0.96u l=0.13u   $ output stage gates
XMi2n  fine_bar2       fine_store2     vss          vss  sg13_lv_nmos w=0.48u l=0.13u   $ output stage gates
XMk2p  fine_store2     fine_bar2       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk2n  fine_store2     fine_bar2       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd2a  fine_up2        fine_bar2       vdd          vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ data, twice the enable
XMd2b  f2              code_clock_bar  fine_up2     vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ enable, one stage early
XMd2c  f2              code_clock      fine_down2   vss  sg13_lv_nmos w=0.67u l=0.13u   $ enable, bank code inverter
XMd2d  fine_down2      fine_bar2       vss          vss  sg13_lv_nmos w=1.34u l=0.13u   $ data, twice the enable
* Fine bit 3, output scale 2.4
XMt3n  fine_in3        open_late       fine_store3  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt3p  fine_in3        open_late_bar   fine_store3  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi3p  fine_bar3       fine_store3     vdd          vdd  sg13_lv_pmos w=1.44u l=0.13u   $ output stage gates
XMi3n  fine_bar3       fine_store3     vss          vss  sg13_lv_nmos w=0.72u l=0.13u   $ output stage gates
XMk3p  fine_store3     fine_bar3       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk3n  fine_store3     fine_bar3       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd3a  fine_up3        fine_bar3       vdd          vdd  sg13_lv_pmos w=2.4u  l=0.13u   $ data, twice the enable
XMd3b  f3              code_clock_bar  fine_up3     vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ enable, one stage early
XMd3c  f3              code_clock      fine_down3   vss  sg13_lv_nmos w=1u    l=0.13u   $ enable, bank code inverter
XMd3d  fine_down3      fine_bar3       vss          vss  sg13_lv_nmos w=2u    l=0.13u   $ data, twice the enable
* Fine bit 4, output scale 3.8
XMt4n  fine_in4        open_late       fine_store4  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt4p  fine_in4        open_late_bar   fine_store4  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi4p  fine_bar4       fine_store4     vdd          vdd  sg13_lv_pmos w=2.28u l=0.13u   $ output stage gates
XMi4n  fine_bar4       fine_store4     vss          vss  sg13_lv_nmos w=1.14u l=0.13u   $ output stage gates
XMk4p  fine_store4     fine_bar4       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk4n  fine_store4     fine_bar4       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd4a  fine_up4        fine_bar4       vdd          vdd  sg13_lv_pmos w=3.8u  l=0.13u   $ data, twice the enable
XMd4b  f4              code_clock_bar  fine_up4     vdd  sg13_lv_pmos w=1.9u  l=0.13u   $ enable, one stage early
XMd4c  f4              code_clock      fine_down4   vss  sg13_lv_nmos w=1.6u  l=0.13u   $ enable, bank code inverter
XMd4d  fine_down4      fine_bar4       vss          vss  sg13_lv_nmos w=3.2u  l=0.13u   $ data, twice the enable
* Fine bit 5, output scale 6.6
XMt5n  fine_in5        open_late       fine_store5  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMt5p  fine_in5        open_late_bar   fine_store5  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass, opens first
XMi5p  fine_bar5       fine_store5     vdd          vdd  sg13_lv_pmos w=3.96u l=0.13u   $ output stage gates
XMi5n  fine_bar5       fine_store5     vss          vss  sg13_lv_nmos w=1.98u l=0.13u   $ output stage gates
XMk5p  fine_store5     fine_bar5       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMk5n  fine_store5     fine_bar5       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMd5a  fine_up5        fine_bar5       vdd          vdd  sg13_lv_pmos w=6.6u  l=0.13u   $ data, twice the enable
XMd5b  f5              code_clock_bar  fine_up5     vdd  sg13_lv_pmos w=3.3u  l=0.13u   $ enable, one stage early
XMd5c  f5              code_clock      fine_down5   vss  sg13_lv_nmos w=2.76u l=0.13u   $ enable, bank code inverter
XMd5d  fine_down5      fine_bar5       vss          vss  sg13_lv_nmos w=5.52u l=0.13u   $ data, twice the enable
* Fraction bit 0
XMu0n  frac0           frac_open       frac_store0  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMu0p  frac0           frac_open_bar   frac_store0  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass
XMv0p  fraction0_bar   frac_store0     vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ accumulator gates
XMv0n  fraction0_bar   frac_store0     vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ accumulator gates
XMx0p  frac_store0     fraction0_bar   vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMx0n  frac_store0     fraction0_bar   vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMy0p  fraction0       fraction0_bar   vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ accumulator gates
XMy0n  fraction0       fraction0_bar   vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ accumulator gates
* Fraction bit 1
XMu1n  frac1           frac_open       frac_store1  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMu1p  frac1           frac_open_bar   frac_store1  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass
XMv1p  fraction1_bar   frac_store1     vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ accumulator gates
XMv1n  fraction1_bar   frac_store1     vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ accumulator gates
XMx1p  frac_store1     fraction1_bar   vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMx1n  frac_store1     fraction1_bar   vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMy1p  fraction1       fraction1_bar   vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ accumulator gates
XMy1n  fraction1       fraction1_bar   vss          vss  sg13_lv_nmos w=0.4u  l=0.13u   $ accumulator gates
* Fraction bit 2, then its flop, output true
XMu2n  frac2           frac_open       frac_store2  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMu2p  frac2           frac_open_bar   frac_store2  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass
XMv2p  held2_bar       frac_store2     vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ keeper and flop gates
XMv2n  held2_bar       frac_store2     vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ keeper and flop gates
XMx2p  frac_store2     held2_bar       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMx2n  frac_store2     held2_bar       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMr2a  reg2_up         held2_bar       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while clock low
XMr2b  reg2_first      clock           reg2_up      vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while clock low
XMr2c  reg2_first      held2_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ transparent while clock low
XMr2d  reg2_second     clock           vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ precharge
XMr2e  reg2_second     reg2_first      reg2_foot    vss  sg13_lv_nmos w=0.8u  l=0.13u   $ evaluate on clock rise
XMr2f  reg2_foot       clock           vss          vss  sg13_lv_nmos w=0.8u  l=0.13u   $ evaluate on clock rise
XMr2g  reg2            reg2_second     vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ inverter load
XMr2h  reg2            clock           reg2_low     vss  sg13_lv_nmos w=0.6u  l=0.13u   $ inverter load
XMr2i  reg2_low        reg2_second     vss          vss  sg13_lv_nmos w=0.6u  l=0.13u   $ inverter load
XMz2a  reg2_wup        held2_bar       vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ follows the latch while waiting
XMz2b  reg2            waiting_bar     reg2_wup     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ follows the latch while waiting
XMz2c  reg2            waiting         reg2_wdown   vss  sg13_lv_nmos w=0.3u  l=0.13u   $ follows the latch while waiting
XMz2d  reg2_wdown      held2_bar       vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ follows the latch while waiting
XMy2p  fraction2_bar   reg2            vdd          vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ ten gate loads
XMy2n  fraction2_bar   reg2            vss          vss  sg13_lv_nmos w=0.8u  l=0.13u   $ ten gate loads
* Fraction bit 3, then its flop, output inverted
XMu3n  frac3           frac_open       frac_store3  vss  sg13_lv_nmos w=0.4u  l=0.13u   $ pass
XMu3p  frac3           frac_open_bar   frac_store3  vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ pass
XMv3p  held3_bar       frac_store3     vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ keeper only
XMv3n  held3_bar       frac_store3     vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ keeper only
XMx3p  frac_store3     held3_bar       vdd          vdd  sg13_lv_pmos w=0.15u l=1u      $ weak keeper
XMx3n  frac_store3     held3_bar       vss          vss  sg13_lv_nmos w=0.15u l=1u      $ weak keeper
XMr3a  reg3_up         frac_store3     vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while clock low
XMr3b  reg3_first      clock           reg3_up      vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ transparent while clock low
XMr3c  reg3_first      frac_store3     vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ transparent while clock low
XMr3d  reg3_second     clock           vdd          vdd  sg13_lv_pmos w=0.4u  l=0.13u   $ precharge
XMr3e  reg3_second     reg3_first      reg3_foot    vss  sg13_lv_nmos w=0.8u  l=0.13u   $ evaluate on clock rise
XMr3f  reg3_foot       clock           vss          vss  sg13_lv_nmos w=0.8u  l=0.13u   $ evaluate on clock rise
XMr3g  reg3_bar        reg3_second     vdd          vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ inverter load
XMr3h  reg3_bar        clock           reg3_low     vss  sg13_lv_nmos w=0.6u  l=0.13u   $ inverter load
XMr3i  reg3_low        reg3_second     vss          vss  sg13_lv_nmos w=0.6u  l=0.13u   $ inverter load
XMz3a  reg3_wup        frac_store3     vdd          vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ follows the latch while waiting
XMz3b  reg3_bar        waiting_bar     reg3_wup     vdd  sg13_lv_pmos w=0.5u  l=0.13u   $ follows the latch while waiting
XMz3c  reg3_bar        waiting         reg3_wdown   vss  sg13_lv_nmos w=0.3u  l=0.13u   $ follows the latch while waiting
XMz3d  reg3_wdown      frac_store3     vss          vss  sg13_lv_nmos w=0.3u  l=0.13u   $ follows the latch while waiting
XMy3p  fraction3       reg3_bar        vdd          vdd  sg13_lv_pmos w=1.6u  l=0.13u   $ ten gate loads
XMy3n  fraction3       reg3_bar        vss          vss  sg13_lv_nmos w=0.8u  l=0.13u   $ ten gate loads


* ----------------------------------------------------------------------------
* Bit 0: stores acc0_bar
* ----------------------------------------------------------------------------

* carry1 = acc0 fraction0
XM13  c1a             acc0_bar        vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ two pmos in series
XM14  carry1          fraction0_bar   c1a  vdd sg13_lv_pmos w=2u    l=0.13u  $ two pmos in series
XM15  carry1          acc0_bar        vss  vss sg13_lv_nmos w=1u    l=0.13u  $ NOR pull-down
XM16  carry1          fraction0_bar   vss  vss sg13_lv_nmos w=1u    l=0.13u  $ NOR pull-down

* sum: ~(acc0 fraction0_bar + acc0_bar fraction0)
XM17  s0a             acc0            vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM18  s0a             fraction0_bar   vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM19  s0b             acc0_bar        s0a  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM20  s0b             fraction0       s0a  vdd sg13_lv_pmos w=1u    l=0.13u  $ three pmos in series
XM21  sum0            clock           s0b  vdd sg13_lv_pmos w=1u    l=0.13u  $ clock next to the output
XM22  sum0            acc0            s0d  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM23  s0d             fraction0_bar   vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM24  sum0            acc0_bar        s0c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series
XM25  s0c             fraction0       vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ two in series

* ----------------------------------------------------------------------------
* Bit 1: stores acc1_bar
* ----------------------------------------------------------------------------

* carry2_bar = ~maj(acc1, fraction1, carry1), first stage of the carry flop
XM26  carry2_bar      acc1            c2a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM27  c2a             fraction1       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM28  carry2_bar      carry1          c2b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM29  c2b             acc1            vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM30  c2b             fraction1       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM31  c2e             acc1            c2c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM32  c2c             fraction1       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM33  c2e             carry1          c2d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM34  c2d             acc1            vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM35  carry2_bar      clock           c2e  vdd sg13_lv_pmos w=3u    l=0.13u  $ clock next to the output
XM36  c2d             fraction1       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc1 + fraction1 + carry1) carry2_bar + acc1 fraction1 carry1)
XM37  sum1            carry2_bar      s1a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM38  s1a             acc1            vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM39  s1a             fraction1       vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM40  s1a             carry1          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM41  sum1            acc1            s1b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM42  s1b             fraction1       s1c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM43  s1c             carry1          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM44  sum1            clock           s1d  vdd sg13_lv_pmos w=1u    l=0.13u  $ clock next to the output
XM45  s1d             carry2_bar      s1e  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM46  s1e             acc1            vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM47  s1e             fraction1       vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM48  s1e             carry1          vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ mirror sum
XM49  s1d             acc1            s1f  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series
XM50  s1f             fraction1       s1g  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series
XM51  s1g             carry1          vdd  vdd sg13_lv_pmos w=1u    l=0.13u  $ three in series

* ----------------------------------------------------------------------------
* Bit 2: stores acc2
* ----------------------------------------------------------------------------

* carry3 = ~maj(acc2_bar, fraction2_bar, held_carry2_bar)
XM52  carry3          acc2_bar        c3a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM53  c3a             fraction2_bar   vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM54  carry3          held_carry2_bar c3b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM55  c3b             acc2_bar        vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM56  c3b             fraction2_bar   vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM57  carry3          acc2_bar        c3c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM58  c3c             fraction2_bar   vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM59  carry3          held_carry2_bar c3d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM60  c3d             acc2_bar        vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM61  c3d             fraction2_bar   vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc2_bar + fraction2_bar + held_carry2_bar) carry3 + acc2_bar fraction2_bar held_carry2_bar)
XM62  sum2            carry3          s2a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM63  s2a             acc2_bar        vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM64  s2a             fraction2_bar   vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM65  s2a             held_carry2_bar vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM66  sum2            acc2_bar        s2b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM67  s2b             fraction2_bar   s2c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM68  s2c             held_carry2_bar vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM69  sum2            clock           s2d  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ clock next to the output
XM70  s2d             carry3          s2e  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM71  s2e             acc2_bar        vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM72  s2e             fraction2_bar   vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM73  s2e             held_carry2_bar vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM74  s2d             acc2_bar        s2f  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM75  s2f             fraction2_bar   s2g  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM76  s2g             held_carry2_bar vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series

* ----------------------------------------------------------------------------
* Bit 3 and the dith flop
* ----------------------------------------------------------------------------

* carry4_bar = ~maj(acc3, fraction3, carry3), first stage of the dith flop
XM77  carry4_bar      acc3            c4a  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM78  c4a             fraction3       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM79  carry4_bar      carry3          c4b  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM80  c4b             acc3            vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM81  c4b             fraction3       vss  vss sg13_lv_nmos w=1u    l=0.13u  $ mirror carry
XM82  carry4_bar      dith_clock      c4e  vdd sg13_lv_pmos w=2u    l=0.13u  $ clock next to the output
XM83  c4e             acc3            c4c  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM84  c4c             fraction3       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM85  c4e             carry3          c4d  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM86  c4d             acc3            vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry
XM87  c4d             fraction3       vdd  vdd sg13_lv_pmos w=2u    l=0.13u  $ mirror carry

* sum: ~((acc3 + fraction3 + carry3) carry4_bar + acc3 fraction3 carry3)
XM88  sum3            carry4_bar      s3a  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM89  s3a             acc3            vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM90  s3a             fraction3       vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM91  s3a             carry3          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ mirror sum
XM92  sum3            acc3            s3b  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM93  s3b             fraction3       s3c  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM94  s3c             carry3          vss  vss sg13_lv_nmos w=0.4u  l=0.13u  $ three in series
XM95  sum3            clock           s3d  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ clock next to the output
XM96  s3d             carry4_bar      s3e  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM97  s3e             acc3            vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM98  s3e             fraction3       vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM99  s3e             carry3          vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ mirror sum
XM100 s3d             acc3            s3f  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
XM101 s3f             fraction3       s3g  vdd sg13_lv_pmos w=1.6u  l=0.13u  $ three in series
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
XM112 eval4           carry4_bar      foot_dith vss sg13_lv_nmos w=3u    l=0.13u  $ own foot, fast dith
XM113 eval5           clock           vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u  $ precharge
XM114 eval5           carry2_bar      foot vss sg13_lv_nmos w=0.8u  l=0.13u  $ evaluate
XM115 foot            clock           vss  vss sg13_lv_nmos w=4u    l=0.13u  $ shared by five branches
XM144 foot_dith       dith_clock      vss  vss sg13_lv_nmos w=4u    l=0.13u  $ dith branch alone, fast dith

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
XM128 dith_bar        eval4           vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u  $ fast dith fall
XM129 dith_bar        eval4           o4   vss sg13_lv_nmos w=2u    l=0.13u  $ fast dith rise
XM130 held_carry2_bar eval5           vdd  vdd sg13_lv_pmos w=1.2u  l=0.13u  $ eight gate loads
XM131 held_carry2_bar eval5           o5   vss sg13_lv_nmos w=0.9u  l=0.13u  $ eight gate loads
XM132 o5              clock           vss  vss sg13_lv_nmos w=0.9u  l=0.13u  $ eight gate loads
XM133 o4              dith_clock      vss  vss sg13_lv_nmos w=2u    l=0.13u  $ fast dith rise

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
XM142 dith            dith_bar        vdd  vdd sg13_lv_pmos w=2.4u  l=0.13u  $ code inverter of the dither cell
XM143 dith            dith_bar        vss  vss sg13_lv_nmos w=1.2u  l=0.13u  $ code inverter of the dither cell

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
Cw18  code_clock_bar  vss  2f    $ wire estimate, six output stages
Cw19  toggle          vss  0.5f  $ wire estimate
Cw20  frac_open       vss  1f    $ wire estimate, four pass gates
Cw21  frac_open_bar   vss  1f    $ wire estimate, four pass gates
Cw22  waiting         vss  0.5f  $ wire estimate
Cw23  f0              vss  1f    $ wire estimate
Cw24  f1              vss  1f    $ wire estimate
Cw25  f2              vss  1f    $ wire estimate
Cw26  f3              vss  1f    $ wire estimate
Cw27  f4              vss  1f    $ wire estimate
Cw28  f5              vss  1f    $ wire estimate
Cw29  code_clock      vss  2f    $ wire estimate, six output stages
Cw33  sync_clock      vss  1f    $ wire estimate, three flops
Cw30  toggle_late     vss  0.5f  $ wire estimate
Cw31  open_late       vss  2f    $ wire estimate, six pass gates
Cw32  open_late_bar   vss  2f    $ wire estimate, six pass gates
Cw34  fraction2_bar   vss  1.5f  $ wire estimate
Cw35  fraction3       vss  1.5f  $ wire estimate

.ends dither_gate
