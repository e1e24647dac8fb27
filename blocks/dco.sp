* ----------------------------------------------------------------------------
* dco.sp    three-stage ring DCO with coarse and fine banks
* ----------------------------------------------------------------------------

.include dco_bias.sp

.subckt dco c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdd vss

* ----------------------------------------------------------------------------
* Bias and coarse enables
* ----------------------------------------------------------------------------

Xbias     vbn        vbp        rbn        rbp        pd         vdd        vss   dco_bias

* Enable lines
* One switch pair per coarse bit drives the enable gates of that bit in all
* three stages. The passes widen with the bit's load, and the p line has a
* pmos pass too, because after standby it falls from near vdd, where an nmos
* pass barely conducts. With 1 um nmos passes alone the lines of bit 2 took
* 13 ns to settle after a wake at typ, against 7.5 ns now.
* The n line is grounded from the inverted code, never from the p line,
* because a pull-down gated at vbp conducts at fast and cold and draws the
* bias current away from the diode of dco_bias.
* Bit 0
XMep0     vbp        c0         enable_p0  vss   sg13_lv_nmos  w=1u      l=0.13u         $ pass vbp, little overdrive cold
XMtp0     enable_p0  cbar0      vbp        vdd   sg13_lv_pmos  w=1u      l=0.13u         $ pass vbp from near vdd
XMzp0     enable_p0  c0         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off, gate to vdd
XMen0     vbn        c0         enable_n0  vss   sg13_lv_nmos  w=1u      l=0.13u         $ pass vbn, low drop
XMzn0     enable_n0  cbar0      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off, gate to vss
XMci0p    cbar0      c0         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter, gate load only
XMci0n    cbar0      c0         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter

* Bit 1
XMep1     vbp        c1         enable_p1  vss   sg13_lv_nmos  w=2u      l=0.13u         $ pass vbp, little overdrive cold
XMtp1     enable_p1  cbar1      vbp        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ pass vbp from near vdd
XMzp1     enable_p1  c1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off, gate to vdd
XMen1     vbn        c1         enable_n1  vss   sg13_lv_nmos  w=2u      l=0.13u         $ pass vbn, low drop
XMzn1     enable_n1  cbar1      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off, gate to vss
XMci1p    cbar1      c1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter, gate load only
XMci1n    cbar1      c1         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter

* Bit 2
XMep2     vbp        c2         enable_p2  vss   sg13_lv_nmos  w=4u      l=0.13u  ng=2   $ pass vbp, little overdrive cold
XMtp2     enable_p2  cbar2      vbp        vdd   sg13_lv_pmos  w=4u      l=0.13u  ng=2   $ pass vbp from near vdd
XMzp2     enable_p2  c2         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off, gate to vdd
XMen2     vbn        c2         enable_n2  vss   sg13_lv_nmos  w=4u      l=0.13u  ng=2   $ pass vbn, low drop
XMzn2     enable_n2  cbar2      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off, gate to vss
XMci2p    cbar2      c2         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter, gate load only
XMci2n    cbar2      c2         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter

* Bit 3
XMep3     vbp        c3         enable_p3  vss   sg13_lv_nmos  w=8u      l=0.13u  ng=4   $ pass vbp, little overdrive cold
XMtp3     enable_p3  cbar3      vbp        vdd   sg13_lv_pmos  w=8u      l=0.13u  ng=4   $ pass vbp from near vdd
XMzp3     enable_p3  c3         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off, gate to vdd
XMen3     vbn        c3         enable_n3  vss   sg13_lv_nmos  w=8u      l=0.13u  ng=4   $ pass vbn, low drop
XMzn3     enable_n3  cbar3      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off, gate to vss
XMci3p    cbar3      c3         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter, gate load only
XMci3n    cbar3      c3         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Each stage is a base leg and four binary tri-state legs. The enable devices
* sit at the bias, so each leg carries a mirrored current that tracks
* process and temperature. Stage 1 pulls down through the restart switch.

* Stage 1
XMa1b     up1_base   vbp        vdd        vdd   sg13_lv_pmos  w=78u     l=0.26u  ng=13  $ base leg, 13 units, p enable
XMb1b     ring1      ring3      up1_base   vdd   sg13_lv_pmos  w=7.8u    l=0.26u  ng=13  $ p input, twice minimum length
XMc1b     ring1_pull ring3      down1_base vss   sg13_lv_nmos  w=3.9u    l=0.26u  ng=13  $ n input, twice minimum length
XMd1b     down1_base vbn        vss        vss   sg13_lv_nmos  w=39u     l=0.26u  ng=13  $ n enable
XMa1b0    up1_bit0   enable_p0  vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u         $ coarse bit 0, 1 unit, p enable
XMb1b0    ring1      ring3      up1_bit0   vdd   sg13_lv_pmos  w=0.6u    l=0.26u         $ p input, twice minimum length
XMc1b0    ring1_pull ring3      down1_bit0 vss   sg13_lv_nmos  w=0.3u    l=0.26u         $ n input, twice minimum length
XMd1b0    down1_bit0 enable_n0  vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ n enable
XMa1b1    up1_bit1   enable_p1  vdd        vdd   sg13_lv_pmos  w=12u     l=0.26u  ng=2   $ coarse bit 1, 2 units, p enable
XMb1b1    ring1      ring3      up1_bit1   vdd   sg13_lv_pmos  w=1.2u    l=0.26u  ng=2   $ p input, twice minimum length
XMc1b1    ring1_pull ring3      down1_bit1 vss   sg13_lv_nmos  w=0.6u    l=0.26u  ng=2   $ n input, twice minimum length
XMd1b1    down1_bit1 enable_n1  vss        vss   sg13_lv_nmos  w=6u      l=0.26u  ng=2   $ n enable
XMa1b2    up1_bit2   enable_p2  vdd        vdd   sg13_lv_pmos  w=24u     l=0.26u  ng=4   $ coarse bit 2, 4 units, p enable
XMb1b2    ring1      ring3      up1_bit2   vdd   sg13_lv_pmos  w=2.4u    l=0.26u  ng=4   $ p input, twice minimum length
XMc1b2    ring1_pull ring3      down1_bit2 vss   sg13_lv_nmos  w=1.2u    l=0.26u  ng=4   $ n input, twice minimum length
XMd1b2    down1_bit2 enable_n2  vss        vss   sg13_lv_nmos  w=12u     l=0.26u  ng=4   $ n enable
XMa1b3    up1_bit3   enable_p3  vdd        vdd   sg13_lv_pmos  w=48u     l=0.26u  ng=8   $ coarse bit 3, 8 units, p enable
XMb1b3    ring1      ring3      up1_bit3   vdd   sg13_lv_pmos  w=4.8u    l=0.26u  ng=8   $ p input, twice minimum length
XMc1b3    ring1_pull ring3      down1_bit3 vss   sg13_lv_nmos  w=2.4u    l=0.26u  ng=8   $ n input, twice minimum length
XMd1b3    down1_bit3 enable_n3  vss        vss   sg13_lv_nmos  w=24u     l=0.26u  ng=8   $ n enable

* Stage 2
XMa2b     up2_base   vbp        vdd        vdd   sg13_lv_pmos  w=78u     l=0.26u  ng=13  $ base leg, 13 units, p enable
XMb2b     ring2      ring1      up2_base   vdd   sg13_lv_pmos  w=7.8u    l=0.26u  ng=13  $ p input, twice minimum length
XMc2b     ring2      ring1      down2_base vss   sg13_lv_nmos  w=3.9u    l=0.26u  ng=13  $ n input, twice minimum length
XMd2b     down2_base vbn        vss        vss   sg13_lv_nmos  w=39u     l=0.26u  ng=13  $ n enable
XMa2b0    up2_bit0   enable_p0  vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u         $ coarse bit 0, 1 unit, p enable
XMb2b0    ring2      ring1      up2_bit0   vdd   sg13_lv_pmos  w=0.6u    l=0.26u         $ p input, twice minimum length
XMc2b0    ring2      ring1      down2_bit0 vss   sg13_lv_nmos  w=0.3u    l=0.26u         $ n input, twice minimum length
XMd2b0    down2_bit0 enable_n0  vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ n enable
XMa2b1    up2_bit1   enable_p1  vdd        vdd   sg13_lv_pmos  w=12u     l=0.26u  ng=2   $ coarse bit 1, 2 units, p enable
XMb2b1    ring2      ring1      up2_bit1   vdd   sg13_lv_pmos  w=1.2u    l=0.26u  ng=2   $ p input, twice minimum length
XMc2b1    ring2      ring1      down2_bit1 vss   sg13_lv_nmos  w=0.6u    l=0.26u  ng=2   $ n input, twice minimum length
XMd2b1    down2_bit1 enable_n1  vss        vss   sg13_lv_nmos  w=6u      l=0.26u  ng=2   $ n enable
XMa2b2    up2_bit2   enable_p2  vdd        vdd   sg13_lv_pmos  w=24u     l=0.26u  ng=4   $ coarse bit 2, 4 units, p enable
XMb2b2    ring2      ring1      up2_bit2   vdd   sg13_lv_pmos  w=2.4u    l=0.26u  ng=4   $ p input, twice minimum length
XMc2b2    ring2      ring1      down2_bit2 vss   sg13_lv_nmos  w=1.2u    l=0.26u  ng=4   $ n input, twice minimum length
XMd2b2    down2_bit2 enable_n2  vss        vss   sg13_lv_nmos  w=12u     l=0.26u  ng=4   $ n enable
XMa2b3    up2_bit3   enable_p3  vdd        vdd   sg13_lv_pmos  w=48u     l=0.26u  ng=8   $ coarse bit 3, 8 units, p enable
XMb2b3    ring2      ring1      up2_bit3   vdd   sg13_lv_pmos  w=4.8u    l=0.26u  ng=8   $ p input, twice minimum length
XMc2b3    ring2      ring1      down2_bit3 vss   sg13_lv_nmos  w=2.4u    l=0.26u  ng=8   $ n input, twice minimum length
XMd2b3    down2_bit3 enable_n3  vss        vss   sg13_lv_nmos  w=24u     l=0.26u  ng=8   $ n enable

* Stage 3
XMa3b     up3_base   vbp        vdd        vdd   sg13_lv_pmos  w=78u     l=0.26u  ng=13  $ base leg, 13 units, p enable
XMb3b     ring3      ring2      up3_base   vdd   sg13_lv_pmos  w=7.8u    l=0.26u  ng=13  $ p input, twice minimum length
XMc3b     ring3      ring2      down3_base vss   sg13_lv_nmos  w=3.9u    l=0.26u  ng=13  $ n input, twice minimum length
XMd3b     down3_base vbn        vss        vss   sg13_lv_nmos  w=39u     l=0.26u  ng=13  $ n enable
XMa3b0    up3_bit0   enable_p0  vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u         $ coarse bit 0, 1 unit, p enable
XMb3b0    ring3      ring2      up3_bit0   vdd   sg13_lv_pmos  w=0.6u    l=0.26u         $ p input, twice minimum length
XMc3b0    ring3      ring2      down3_bit0 vss   sg13_lv_nmos  w=0.3u    l=0.26u         $ n input, twice minimum length
XMd3b0    down3_bit0 enable_n0  vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ n enable
XMa3b1    up3_bit1   enable_p1  vdd        vdd   sg13_lv_pmos  w=12u     l=0.26u  ng=2   $ coarse bit 1, 2 units, p enable
XMb3b1    ring3      ring2      up3_bit1   vdd   sg13_lv_pmos  w=1.2u    l=0.26u  ng=2   $ p input, twice minimum length
XMc3b1    ring3      ring2      down3_bit1 vss   sg13_lv_nmos  w=0.6u    l=0.26u  ng=2   $ n input, twice minimum length
XMd3b1    down3_bit1 enable_n1  vss        vss   sg13_lv_nmos  w=6u      l=0.26u  ng=2   $ n enable
XMa3b2    up3_bit2   enable_p2  vdd        vdd   sg13_lv_pmos  w=24u     l=0.26u  ng=4   $ coarse bit 2, 4 units, p enable
XMb3b2    ring3      ring2      up3_bit2   vdd   sg13_lv_pmos  w=2.4u    l=0.26u  ng=4   $ p input, twice minimum length
XMc3b2    ring3      ring2      down3_bit2 vss   sg13_lv_nmos  w=1.2u    l=0.26u  ng=4   $ n input, twice minimum length
XMd3b2    down3_bit2 enable_n2  vss        vss   sg13_lv_nmos  w=12u     l=0.26u  ng=4   $ n enable
XMa3b3    up3_bit3   enable_p3  vdd        vdd   sg13_lv_pmos  w=48u     l=0.26u  ng=8   $ coarse bit 3, 8 units, p enable
XMb3b3    ring3      ring2      up3_bit3   vdd   sg13_lv_pmos  w=4.8u    l=0.26u  ng=8   $ p input, twice minimum length
XMc3b3    ring3      ring2      down3_bit3 vss   sg13_lv_nmos  w=2.4u    l=0.26u  ng=8   $ n input, twice minimum length
XMd3b3    down3_bit3 enable_n3  vss        vss   sg13_lv_nmos  w=24u     l=0.26u  ng=8   $ n enable

* Fixed loads
* At least a quarter of each node's capacitance, to be shrunk by the wiring
* of the drawn ring.
XMx1      vss        ring1      vss        vss   sg13_lv_nmos  w=5.6u    l=1u            $ fixed load
XMx2      vss        ring2      vss        vss   sg13_lv_nmos  w=5.6u    l=1u            $ fixed load
XMx3      vss        ring3      vss        vss   sg13_lv_nmos  w=5.6u    l=1u            $ fixed load

* ----------------------------------------------------------------------------
* Fine bank and dither cell
* ----------------------------------------------------------------------------
* Each bit is a p-type MOS capacitor on ring2 whose channel two inverters
* drive from the code. A high code lifts the channel to vdd, so the device
* inverts over the lower part of the swing; a low code grounds it, where it
* never inverts. The code pins see only the first inverter's gates.
* The step of a p-type bank moves by about 6 % between the fast and slow
* corners, where that of an n-type bank moved by 32 %.
* Both inverters scale with the bit, so every bit switches with the same delay.
XMf0      bankp0     ring2      bankp0     vdd   sg13_lv_pmos  w=0.46u   l=0.3u          $ 1 unit, one finger a unit
XMs0      bank0      f0         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu0      bank0      f0         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ code inverter
XMg0      bankp0     bank0      vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ grounds the channel
XMh0      bankp0     bank0      vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ lifts the channel, supplies its charge
XMf1      bankp1     ring2      bankp1     vdd   sg13_lv_pmos  w=0.92u   l=0.3u   ng=2   $ 2 units, one finger a unit
XMs1      bank1      f1         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u  ng=2   $ code inverter
XMu1      bank1      f1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u  ng=2   $ code inverter
XMg1      bankp1     bank1      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u  ng=2   $ grounds the channel
XMh1      bankp1     bank1      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u  ng=2   $ lifts the channel, supplies its charge
XMf2      bankp2     ring2      bankp2     vdd   sg13_lv_pmos  w=1.84u   l=0.3u   ng=4   $ 4 units, one finger a unit
XMs2      bank2      f2         vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u  ng=4   $ code inverter
XMu2      bank2      f2         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u  ng=4   $ code inverter
XMg2      bankp2     bank2      vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u  ng=4   $ grounds the channel
XMh2      bankp2     bank2      vdd        vdd   sg13_lv_pmos  w=1.2u    l=0.13u  ng=4   $ lifts the channel, supplies its charge
XMf3      bankp3     ring2      bankp3     vdd   sg13_lv_pmos  w=3.68u   l=0.3u   ng=8   $ 8 units, one finger a unit
XMs3      bank3      f3         vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u  ng=8   $ code inverter
XMu3      bank3      f3         vdd        vdd   sg13_lv_pmos  w=1.2u    l=0.13u  ng=8   $ code inverter
XMg3      bankp3     bank3      vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u  ng=8   $ grounds the channel
XMh3      bankp3     bank3      vdd        vdd   sg13_lv_pmos  w=2.4u    l=0.13u  ng=8   $ lifts the channel, supplies its charge
XMf4      bankp4     ring2      bankp4     vdd   sg13_lv_pmos  w=7.36u   l=0.3u   ng=16  $ 16 units, one finger a unit
XMs4      bank4      f4         vss        vss   sg13_lv_nmos  w=2.4u    l=0.13u  ng=16  $ code inverter
XMu4      bank4      f4         vdd        vdd   sg13_lv_pmos  w=2.4u    l=0.13u  ng=16  $ code inverter
XMg4      bankp4     bank4      vss        vss   sg13_lv_nmos  w=2.4u    l=0.13u  ng=16  $ grounds the channel
XMh4      bankp4     bank4      vdd        vdd   sg13_lv_pmos  w=4.8u    l=0.13u  ng=16  $ lifts the channel, supplies its charge
XMf5      bankp5     ring2      bankp5     vdd   sg13_lv_pmos  w=14.72u  l=0.3u   ng=32  $ 32 units, one finger a unit
XMs5      bank5      f5         vss        vss   sg13_lv_nmos  w=4.8u    l=0.13u  ng=32  $ code inverter
XMu5      bank5      f5         vdd        vdd   sg13_lv_pmos  w=4.8u    l=0.13u  ng=32  $ code inverter
XMg5      bankp5     bank5      vss        vss   sg13_lv_nmos  w=4.8u    l=0.13u  ng=32  $ grounds the channel
XMh5      bankp5     bank5      vdd        vdd   sg13_lv_pmos  w=9.6u    l=0.13u  ng=32  $ lifts the channel, supplies its charge
XMdith    bankp_dith ring2      bankp_dith vdd   sg13_lv_pmos  w=0.46u   l=0.3u          $ one fine unit
XMsdith   bank_dith  dith       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ as for f0
XMudith   bank_dith  dith       vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as for f0
XMgdith   bankp_dith bank_dith  vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ as for f0
XMhdith   bankp_dith bank_dith  vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ as for f0

* ----------------------------------------------------------------------------
* Restart
* ----------------------------------------------------------------------------
* While run is low, hold is high, the switch is open and ring1 is held high.
* Hold falls at a rise of ref_clk once run is high. The logic moves run just
* after a fall of ref_clk, so the ring starts at the next rise; run must
* never rise while ref_clk is high. XMr3 opens the pull-down while run is
* low, where XMr1 and XMr2 drew about 10 uA in the high half of ref_clk.
* XMkeep holds hold low between reference edges. Left floating, hold took
* each fall of ref_clk through XMr2 into the gate of XMcut and the period.
XMr1      hold       run        vdd        vdd   sg13_lv_pmos  w=1u      l=0.13u         $ set hold, beats XMr2
XMr2      hold       ref_clk    fall       vss   sg13_lv_nmos  w=0.15u   l=0.5u          $ drop hold on ref_clk rise
XMr3      fall       run        vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ no fight with XMr1 in standby
XMkeep    hold       go         vss        vss   sg13_lv_nmos  w=0.15u   l=1u            $ keeps hold low between edges
XMgo1     go         hold       vdd        vdd   sg13_lv_pmos  w=4.8u    l=0.13u  ng=4   $ stiff, XMcut's gate rides on ring1
XMgo2     go         hold       vss        vss   sg13_lv_nmos  w=2.4u    l=0.13u  ng=4   $ static drive of the switch
XMcut     ring1      go         ring1_pull vss   sg13_lv_nmos  w=12u     l=0.13u  ng=6   $ stage 1 pull-down switch
XMstop    ring1      go         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ holds ring1 high, no fight

* ----------------------------------------------------------------------------
* Stopped state
* ----------------------------------------------------------------------------
* While the ring is stopped, the leg nodes between an input that is off and
* an enable that is off are driven by nothing, and in standby, with every
* leg off, so are ring2, ring3 and ring1_pull. Newton's operating point put
* them elsewhere than a transient from zero did, and the standby current at
* typ read 22.7 against 2.6 uA. Each gets a level here that it has in the
* running ring: p stack nodes at vdd, n stack nodes at vss. The other stack
* nodes follow a held ring node through an input that is on. All are off
* while the ring runs and add one small drain to each node.
XMst1     stop       run        vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ run inverter, gate loads only
XMst2     stop       run        vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ run inverter
XMhr2     ring2      pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ ring2 low in standby, twice the replica's
XMhr3     ring3      go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ ring3 high while stopped
XMhrp     ring1_pull pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ ring1_pull low in standby, twice the replica's
* Stage 1 and 2 p stack nodes, go low while stopped, as in the replica
XMh1b     up1_base   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh1b0    up1_bit0   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh1b1    up1_bit1   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh1b2    up1_bit2   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh1b3    up1_bit3   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh2b     up2_base   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh2b0    up2_bit0   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh2b1    up2_bit1   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh2b2    up2_bit2   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
XMh2b3    up2_bit3   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ stack node at vdd
* Stage 3 n stack nodes, whose inputs ring2 turns off
XMh3b     down3_base stop       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ stack node at vss
XMh3b0    down3_bit0 stop       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ stack node at vss
XMh3b1    down3_bit1 stop       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ stack node at vss
XMh3b2    down3_bit2 stop       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ stack node at vss
XMh3b3    down3_bit3 stop       vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ stack node at vss

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* Two stages, so that ring2 sees a constant load. The divider input changes
* with its state, so the last stage is strong to keep its delay steady.
XMo1      tap        ring2      vdd        vdd   sg13_lv_pmos  w=1.65u   l=0.13u         $ threshold below vdd/2, ring2 duty
XMo2      tap        ring2      vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u         $ sets osc duty near 50 %
XMo3      osc        tap        vdd        vdd   sg13_lv_pmos  w=6u      l=0.13u         $ 40 fF of next stages, edge
XMo4      osc        tap        vss        vss   sg13_lv_nmos  w=3u      l=0.13u         $ delay nearly load-blind

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1       ring1      vss        5f              $ wire estimate
Cw2       ring2      vss        5f              $ wire estimate
Cw3       ring3      vss        5f              $ wire estimate
Cw4       ring1_pull vss        2f              $ wire estimate
Cw5       tap        vss        1f              $ wire estimate
Cw6       osc        vss        3f              $ wire estimate
Cw7       hold       vss        0.5f            $ wire estimate
Cw8       go         vss        2f              $ wire estimate
Cw10      enable_n0  vss        2f              $ wire estimate
Cw11      enable_p0  vss        2f              $ wire estimate
Cw12      enable_n1  vss        2f              $ wire estimate
Cw13      enable_p1  vss        2f              $ wire estimate
Cw14      enable_n2  vss        2f              $ wire estimate
Cw15      enable_p2  vss        2f              $ wire estimate
Cw16      enable_n3  vss        2f              $ wire estimate
Cw17      enable_p3  vss        2f              $ wire estimate

.ends dco
