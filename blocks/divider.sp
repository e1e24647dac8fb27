* ----------------------------------------------------------------------------
* divider.sp    modulus 16 to 31 divider of TSPC 2/3 cells
* ----------------------------------------------------------------------------

.subckt divider osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk vdd vss

* Each cell holds state (high for one input cycle, low for one or two) and mod
* (the modulus request of the chain, high in the input cycle after state).
* A cell reads the request of the next cell from that cell's precharged mod
* node, which equals the inverted request while the next cell's clock (this
* cell's state) is high and is precharged high otherwise. That gives
* mod' = request & state without a gate.

* ----------------------------------------------------------------------------
* Run control
* ----------------------------------------------------------------------------
* stop holds the load state (state 0110, mod 0x01, div_clk high), from
* which clock rise N launches the first div_clk rise, and every N-th rise after.
* div_clk falls once before that first rise, about N / 2 rises in, and the
* band search counts that fall (Fretick registers, section 6).
* Cells 1 and 2 then have their clocks low and floating outputs, which are
* forced directly. Cells 3 and 4 have their clocks high, so their precharged
* nodes are forced instead, and the first-stage node below each one that must
* stay high is held low, so that no forcing device fights the circuit.

* ----------------------------------------------------------------------------
* Count enable
* ----------------------------------------------------------------------------
* The load state is released by count, which a flop moves only at an osc
* fall, so the cells always leave it with their clock low. After a restart
* the first osc rise opens the master and is not counted, which puts the
* first div_clk rise N + 1 osc rises after the release, one window plus the
* restart latency and this delay after the releasing reference rise, where
* the restart replica puts ref_late. A realign pulse from the logic holds
* the count from the fall of ref_late (or the rise of realign, if later)
* to the next rise of ref_late, with the ring running.
* done latches realign while ref_clk and ref_late are both high. It must
* not open at the fall that raises realign, when ref_late is still high,
* and it must hold realign over the fall that ends the pulse.
XMe1  open_b      ref_clk     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ nand of both references
XMe2  open_b      ref_late    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ nand of both references
XMe3  open_b      ref_clk     e1    vss sg13_lv_nmos w=0.3u l=0.13u  $ nand of both references
XMe4  e1          ref_late    vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ nand of both references
XMe5  open        open_b      vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ latch enable
XMe6  open        open_b      vss   vss sg13_lv_nmos w=0.15u l=0.13u $ latch enable

* done latch
XMd1  done_in     open        realign vss sg13_lv_nmos w=0.3u l=0.13u  $ pass while open
XMd2  done_in     open_b      realign vdd sg13_lv_pmos w=0.3u l=0.13u  $ pass while open
XMd3  done_b      done_in     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ latch inverter
XMd4  done_b      done_in     vss   vss sg13_lv_nmos w=0.15u l=0.13u $ latch inverter
XMd5  done        done_b      vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ latch output
XMd6  done        done_b      vss   vss sg13_lv_nmos w=0.15u l=0.13u $ latch output
XMd7  done_in     open_b      done  vss sg13_lv_nmos w=0.15u l=0.13u $ keeper while shut
XMd8  done_in     open        done  vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper while shut

* hold = realign and not ref_late and not done
XMh1  realign_b   realign     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ realign inverter
XMh2  realign_b   realign     vss   vss sg13_lv_nmos w=0.15u l=0.13u $ realign inverter
XMh3  h1          realign_b   vdd   vdd sg13_lv_pmos w=0.9u l=0.13u  $ nor of three, series pmos
XMh4  h2          ref_late    h1    vdd sg13_lv_pmos w=0.9u l=0.13u  $ nor of three, series pmos
XMh5  hold        done        h2    vdd sg13_lv_pmos w=0.9u l=0.13u  $ nor of three, series pmos
XMh6  hold        realign_b   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ nor of three
XMh7  hold        ref_late    vss   vss sg13_lv_nmos w=0.15u l=0.13u $ nor of three
XMh8  hold        done        vss   vss sg13_lv_nmos w=0.15u l=0.13u $ nor of three

* want = run and not hold
XMw1  run_b       run         vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ resets the flop
XMw2  run_b       run         vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ resets the flop
XMw3  w1          run_b       vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ nor of two
XMw4  want        hold        w1    vdd sg13_lv_pmos w=0.6u l=0.13u  $ nor of two
XMw5  want        run_b       vss   vss sg13_lv_nmos w=0.15u l=0.13u $ nor of two
XMw6  want        hold        vss   vss sg13_lv_nmos w=0.15u l=0.13u $ nor of two

* count flop, clocked by the ungated clock_bar, master open while osc is high
* run low clears both halves at once, as a restart needs.
XMk1  tick        clock_bar   vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ osc again, small load
XMk2  tick        clock_bar   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ osc again, small load
XMk3  master      tick        want  vss sg13_lv_nmos w=0.3u l=0.13u  $ master pass, osc high
XMk4  master      clock_bar   want  vdd sg13_lv_pmos w=0.3u l=0.13u  $ master pass, osc high
XMk5  master_b    master      vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ master inverter
XMk6  master_b    master      vss   vss sg13_lv_nmos w=0.15u l=0.13u $ master inverter
XMk7  master      master_b    vss   vss sg13_lv_nmos w=0.15u l=1u    $ weak keeper, loses to a pass
XMk8  master      master_b    vdd   vdd sg13_lv_pmos w=0.15u l=1u    $ weak keeper, loses to a pass
XMk9  master      run_b       vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ clear
XMk10 slave_b     clock_bar   master_b vss sg13_lv_nmos w=0.3u l=0.13u $ slave pass, osc low
XMk11 slave_b     tick        master_b vdd sg13_lv_pmos w=0.3u l=0.13u $ slave pass, osc low
XMk12 count       slave_b     vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ slave inverter
XMk13 count       slave_b     vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ slave inverter
XMk14 slave_b     count       vss   vss sg13_lv_nmos w=0.15u l=1u    $ weak keeper, loses to a pass
XMk15 slave_b     count       vdd   vdd sg13_lv_pmos w=0.15u l=1u    $ weak keeper, loses to a pass
XMk16 slave_b     run         vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ clear
XMk17 stop        count       vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ reset gates and clock gate
XMk18 stop        count       vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ reset gates and clock gate

* cells 1 and 2, outputs
XM3   state1      stop        vss   vss sg13_lv_nmos w=0.5u l=0.13u  $ node floats while stopped
XM4   mod1        stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ node floats while stopped
XM5   retime      stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ div_clk held high
XM6   state2      count         vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ node floats while stopped
XM115 mod2        stop        vss   vss sg13_lv_nmos w=0.15u l=0.13u $ node floats while stopped

* cells 3 and 4, precharged and first-stage nodes
XM7   state3_eval stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ state3 held high
XM8   mod3_eval   count         vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ mod3 held low
XM9   mod3_in     stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ keeps mod3_eval up
XM10  state4_eval count         vdd   vdd sg13_lv_pmos w=0.3u l=0.13u  $ state4 held low
XM11  state4_in   stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ keeps state4_eval up
XM12  mod4_eval   stop        vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ mod4 held high

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
* The clocked gates below load their clock by an amount that follows the
* state of cell 1 and the retime flop. Fed straight from osc, that moved the
* osc edge, and the clk_out edge taken from it, with the count. Two inverters
* give osc one small gate whose load is the same in every cycle.
XMc1  clock_bar   osc         vdd   vdd sg13_lv_pmos w=2u   l=0.13u  $ a quarter of the old osc load
XMc2  clock_bar   osc         vss   vss sg13_lv_nmos w=1u   l=0.13u  $ a quarter of the old osc load
XMc3  clock       clock_bar   c1    vdd sg13_lv_pmos w=10u  l=0.13u  $ nor with stop, series pmos
XMc5  c1          stop        vdd   vdd sg13_lv_pmos w=10u  l=0.13u  $ nor with stop, series pmos
XMc4  clock       clock_bar   vss   vss sg13_lv_nmos w=3u   l=0.13u  $ 12 um of clocked gates
XMc6  clock       stop        vss   vss sg13_lv_nmos w=1u   l=0.13u  $ clock low while stopped

* ----------------------------------------------------------------------------
* Cell 1 and the retime flop, clocked by clock from osc
* ----------------------------------------------------------------------------
* The clocked pmos of each first stage sits next to its output. Placed at the
* supply end, or shared, it lets charge from the pull-up stack lift the output
* while clock is high, and the second stage then evaluates twice.

* state: ~(state1 + p0 mod1)
XM13  s1a         state1      vdd   vdd sg13_lv_pmos w=2u   l=0.13u  $ three pmos in series
XM14  s1b         p0          s1a   vdd sg13_lv_pmos w=2u   l=0.13u  $ three pmos in series
XM15  s1b         mod1        s1a   vdd sg13_lv_pmos w=2u   l=0.13u  $ three pmos in series
XM16  state1_in   clock       s1b   vdd sg13_lv_pmos w=2u   l=0.13u  $ three pmos in series
XM17  state1_in   state1      vss   vss sg13_lv_nmos w=0.5u l=0.13u  $ single pull-down
XM18  state1_in   p0          s1c   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM19  s1c         mod1        vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series

* mod: request of cell 2 while state1 is high
XM20  m1a         mod2_eval   vdd   vdd sg13_lv_pmos w=1.5u l=0.13u  $ two pmos in series
XM21  mod1_in     clock       m1a   vdd sg13_lv_pmos w=1.5u l=0.13u  $ two pmos in series
XM22  mod1_in     mod2_eval   vss   vss sg13_lv_nmos w=0.3u l=0.13u  $ light load on a dynamic node

* retime: ~(mod3 + state4_bar (state2 + state3))
* div_clk is this function one osc cycle late, high for 8 to 14 cycles of N.
* The function settles about 650 ps after the clock rise at the slow corner.
* At N = 28 to 31 it gives two pulses per period, so those codes are unused.
XM23  r1a         mod3        vdd   vdd sg13_lv_pmos w=2u   l=0.13u  $ four pmos in series
XM24  r1b         state4_bar  r1a   vdd sg13_lv_pmos w=2u   l=0.13u  $ four pmos in series
XM25  r1c         state2      r1a   vdd sg13_lv_pmos w=2u   l=0.13u  $ four pmos in series
XM26  r1b         state3      r1c   vdd sg13_lv_pmos w=2u   l=0.13u  $ four pmos in series
XM27  retime_in   clock       r1b   vdd sg13_lv_pmos w=2u   l=0.13u  $ four pmos in series
XM28  retime_in   mod3        vss   vss sg13_lv_nmos w=0.5u l=0.13u  $ single pull-down
XM29  retime_in   state4_bar  r1d   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM30  r1d         state2      vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM31  r1d         state3      vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series

* second stage, precharged, one shared foot
XM32  state1_eval clock       vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ precharge
XM33  mod1_eval   clock       vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ precharge
XM34  retime_eval clock       vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ precharge
XM35  state1_eval state1_in   foot1 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluates in a quarter period
XM36  mod1_eval   mod1_in     foot1 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluates in a quarter period
XM37  retime_eval retime_in   foot1 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluates in a quarter period
XM38  foot1       clock       vss   vss sg13_lv_nmos w=2u   l=0.13u  $ shared by three branches

* output stage
XM39  state1      state1_eval vdd   vdd sg13_lv_pmos w=2u   l=0.13u  $ drives the cell 2 clock
XM40  state1      state1_eval s1d   vss sg13_lv_nmos w=1.5u l=0.13u  $ drives the cell 2 clock
XM41  s1d         clock       vss   vss sg13_lv_nmos w=1.5u l=0.13u  $ drives the cell 2 clock
XM42  mod1        mod1_eval   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u  $ two gate loads
XM43  mod1        mod1_eval   m1b   vss sg13_lv_nmos w=0.5u l=0.13u  $ two gate loads
XM44  m1b         clock       vss   vss sg13_lv_nmos w=0.5u l=0.13u  $ two gate loads
XM45  retime      retime_eval vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ output inverter
XM46  retime      retime_eval r1e   vss sg13_lv_nmos w=0.6u l=0.13u  $ output inverter
XM47  r1e         clock       vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ output inverter

* div_clk driver
XM48  div_clk     retime      vdd   vdd sg13_lv_pmos w=1.2u l=0.13u  $ detector input and wire
XM49  div_clk     retime      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ detector input and wire

* ----------------------------------------------------------------------------
* Cell 2, clocked by state1
* ----------------------------------------------------------------------------
XM50  s2a         state2      vdd   vdd sg13_lv_pmos w=2.4u l=0.13u  $ three pmos in series
XM51  s2b         p1          s2a   vdd sg13_lv_pmos w=2.4u l=0.13u  $ three pmos in series
XM52  s2b         mod2        s2a   vdd sg13_lv_pmos w=2.4u l=0.13u  $ three pmos in series
XM53  state2_in   state1      s2b   vdd sg13_lv_pmos w=2.4u l=0.13u  $ three pmos in series
XM54  state2_in   state2      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ single pull-down
XM55  state2_in   p1          s2c   vss sg13_lv_nmos w=1u   l=0.13u  $ two in series
XM56  s2c         mod2        vss   vss sg13_lv_nmos w=1u   l=0.13u  $ two in series
XM57  m2a         mod3_eval   vdd   vdd sg13_lv_pmos w=1.6u l=0.13u  $ two pmos in series
XM58  mod2_in     state1      m2a   vdd sg13_lv_pmos w=1.6u l=0.13u  $ two pmos in series
XM59  mod2_in     mod3_eval   vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ light load on a dynamic node
XM60  state2_eval state1      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM61  mod2_eval   state1      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM62  state2_eval state2_in   foot2 vss sg13_lv_nmos w=1.2u l=0.13u  $ evaluate
XM63  mod2_eval   mod2_in     foot2 vss sg13_lv_nmos w=1.2u l=0.13u  $ evaluate
XM64  foot2       state1      vss   vss sg13_lv_nmos w=2u   l=0.13u  $ shared by two branches
XM65  state2      state2_eval vdd   vdd sg13_lv_pmos w=1.6u l=0.13u  $ gate and retime loads
XM66  state2      state2_eval s2d   vss sg13_lv_nmos w=1.2u l=0.13u  $ gate and retime loads
XM67  s2d         state1      vss   vss sg13_lv_nmos w=1.2u l=0.13u  $ gate and retime loads
XM68  mod2        mod2_eval   vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ two gate loads
XM69  mod2        mod2_eval   m2b   vss sg13_lv_nmos w=0.6u l=0.13u  $ two gate loads
XM70  m2b         state1      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ two gate loads

* ----------------------------------------------------------------------------
* Cell 3, clocked by state2
* ----------------------------------------------------------------------------
XM71  s3a         state3      vdd   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM72  s3b         p2          s3a   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM73  s3b         mod3        s3a   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM74  state3_in   state2      s3b   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM75  state3_in   state3      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ single pull-down
XM76  state3_in   p2          s3c   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM77  s3c         mod3        vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM78  m3a         mod4_eval   vdd   vdd sg13_lv_pmos w=1.2u l=0.13u  $ two pmos in series
XM79  mod3_in     state2      m3a   vdd sg13_lv_pmos w=1.2u l=0.13u  $ two pmos in series
XM80  mod3_in     mod4_eval   vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ light load on a dynamic node
XM81  state3_eval state2      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM82  mod3_eval   state2      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM83  state3_eval state3_in   foot3 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluate
XM84  mod3_eval   mod3_in     foot3 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluate
XM85  foot3       state2      vss   vss sg13_lv_nmos w=1.6u l=0.13u  $ shared by two branches
XM86  state3      state3_eval vdd   vdd sg13_lv_pmos w=1.6u l=0.13u  $ drives the cell 4 clock
XM87  state3      state3_eval s3d   vss sg13_lv_nmos w=1.2u l=0.13u  $ drives the cell 4 clock
XM88  s3d         state2      vss   vss sg13_lv_nmos w=1.2u l=0.13u  $ drives the cell 4 clock
XM89  mod3        mod3_eval   vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ three gate loads
XM90  mod3        mod3_eval   m3b   vss sg13_lv_nmos w=0.6u l=0.13u  $ three gate loads
XM91  m3b         state2      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ three gate loads

* ----------------------------------------------------------------------------
* Cell 4, clocked by state3, last in the chain
* ----------------------------------------------------------------------------
XM92  s4a         state4      vdd   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM93  s4b         p3          s4a   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM94  s4b         mod4        s4a   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM95  state4_in   state3      s4b   vdd sg13_lv_pmos w=1.6u l=0.13u  $ three pmos in series
XM96  state4_in   state4      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ single pull-down
XM97  state4_in   p3          s4c   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM98  s4c         mod4        vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ two in series
XM99  m4a         state4_bar  vdd   vdd sg13_lv_pmos w=1.2u l=0.13u  $ two pmos in series
XM100 mod4_in     state3      m4a   vdd sg13_lv_pmos w=1.2u l=0.13u  $ two pmos in series
XM101 mod4_in     state4_bar  vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ single pull-down
XM102 state4_eval state3      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM103 mod4_eval   state3      vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ precharge
XM104 state4_eval state4_in   foot4 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluate
XM105 mod4_eval   mod4_in     foot4 vss sg13_lv_nmos w=1u   l=0.13u  $ evaluate
XM106 foot4       state3      vss   vss sg13_lv_nmos w=1.6u l=0.13u  $ shared by two branches
XM107 state4      state4_eval vdd   vdd sg13_lv_pmos w=1u   l=0.13u  $ gate loads only
XM108 state4      state4_eval s4d   vss sg13_lv_nmos w=0.8u l=0.13u  $ gate loads only
XM109 s4d         state3      vss   vss sg13_lv_nmos w=0.8u l=0.13u  $ gate loads only
XM110 mod4        mod4_eval   vdd   vdd sg13_lv_pmos w=0.8u l=0.13u  $ two gate loads
XM111 mod4        mod4_eval   m4b   vss sg13_lv_nmos w=0.6u l=0.13u  $ two gate loads
XM112 m4b         state3      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ two gate loads
XM113 state4_bar  state4      vdd   vdd sg13_lv_pmos w=1.2u l=0.13u  $ three gate loads
XM114 state4_bar  state4      vss   vss sg13_lv_nmos w=0.6u l=0.13u  $ three gate loads

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1   osc        vss  0.5f  $ wire estimate
Cw19  clock_bar  vss  0.5f  $ wire estimate
Cw20  clock      vss  2f    $ wire estimate
Cw2   state1     vss  2f    $ wire estimate
Cw3   state2     vss  3f    $ wire estimate
Cw4   state3     vss  2f    $ wire estimate
Cw5   state4     vss  1f    $ wire estimate
Cw6   state4_bar vss  1.5f  $ wire estimate
Cw7   mod1       vss  0.5f  $ wire estimate
Cw8   mod2       vss  0.5f  $ wire estimate
Cw9   mod3       vss  1.5f  $ wire estimate
Cw10  mod4       vss  0.5f  $ wire estimate
Cw11  mod2_eval  vss  1f    $ wire estimate
Cw12  mod3_eval  vss  1f    $ wire estimate
Cw13  mod4_eval  vss  1f    $ wire estimate
Cw14  retime     vss  0.5f  $ wire estimate
Cw15  div_clk    vss  1f    $ wire estimate
Cw16  run        vss  1f    $ wire estimate
Cw21  count      vss  1f    $ wire estimate
Cw22  ref_late   vss  1f    $ wire estimate
Cw23  realign    vss  1f    $ wire estimate
Cw17  stop       vss  2f    $ wire estimate
Cw18  foot1      vss  0.5f  $ wire estimate

.ends divider
