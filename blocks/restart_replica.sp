* ----------------------------------------------------------------------------
* restart_replica.sp    reference delayed through a copy of the restart path
* ----------------------------------------------------------------------------

.subckt restart_replica ref_clk c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 pd bias_n bias_p ref_late vdd vss

* ref_late follows ref_clk through copies of the DCO's restart gates, of the
* two ring transitions that a restart makes (ring1 falls, ring2 rises), of
* the DCO's output stage and of the divider's clock and retime path. The
* ring copy is half the size of one DCO stage, at the DCO's bias and at its
* coarse and fine codes, so that its two transitions track the ring's at the
* lock code over process, temperature, N and the fine code.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* bias_n and bias_p come from the DCO's bias core through their own small
* output devices and diodes (rbn and rbp of dco_bias), so that the copy's
* kicks stay off the DCO's lines and it needs no bias of its own (design
* review, finding M8).
* The DCO's lines carry the enables of three full stages, of which one
* switches at a time; these carry half a stage, whose drains kick them at
* each firing. Near threshold (ff, -40 C, wcs passives) that sped the
* copy's ring1 and ring2 by 57 ps at coarse 3, and the kick reached
* the DCO's lines through the bias core. A capacitor on each line holds it.
XCbn      bias_n     vss        cap_cmim  w=20u  l=20u            $ 0.6 pF, holds bias_n
XCbp      bias_p     vdd        cap_cmim  w=20u  l=20u            $ 0.6 pF, holds bias_p

* ----------------------------------------------------------------------------
* Re-arm
* ----------------------------------------------------------------------------
* arm falls with ref_clk and rises once ref_late has fallen, so the copy is
* reset each cycle and stands armed, as the stopped DCO does, long before
* the next rise. pd holds arm low, as run = 0 holds the DCO's gates, so
* ring1 stays held high in standby. With the legs' bias off, the reference
* rises had opened the cut switch and left ring1 floating, and the first
* ref_late after a wake came from the bias waking, not from a rise.
XMa1      ref_b      ref_clk    vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ ref_clk inverter
XMa2      ref_b      ref_clk    vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ ref_clk inverter
XMa7      arm_top    pd         vdd        vdd   sg13_lv_pmos  w=1.2u    l=0.13u         $ aoi, arm
XMa3      arm        ref_b      arm_top    vdd   sg13_lv_pmos  w=1.2u    l=0.13u         $ aoi, arm
XMa4      arm        ref_late   arm_top    vdd   sg13_lv_pmos  w=1.2u    l=0.13u         $ aoi, arm
XMa5      arm        ref_b      arm_stack  vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ aoi, arm
XMa6      arm_stack  ref_late   vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ aoi, arm
XMa8      arm        pd         vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ aoi, arm low in standby

* ----------------------------------------------------------------------------
* Restart gates, copies of the DCO's
* ----------------------------------------------------------------------------
* XMkeepp holds hold high while armed, so the copy has one operating point,
* where a floating hold had left it without one. Its gate, coupling go to
* hold, slows the fall of hold by about 43 ps at typ, which centres the
* residual over N and the fine code.
XMr1      hold       arm        vdd        vdd   sg13_lv_pmos  w=1u      l=0.13u         $ as XMr1 of the dco
XMr2      hold       ref_clk    fall       vss   sg13_lv_nmos  w=0.15u   l=0.5u          $ as XMr2, sets most of the latency
XMr3      fall       arm        vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u         $ as XMr3
XMkeep    hold       go         vss        vss   sg13_lv_nmos  w=0.15u   l=1u            $ as XMkeep
XMkeepp   hold       go         keep_top   vdd   sg13_lv_pmos  w=0.15u   l=1u            $ holds the armed state
XMkeepr   keep_top   ref_clk    vdd        vdd   sg13_lv_pmos  w=0.15u   l=1u            $ off before XMr2 pulls
XMgo1     go         hold       vdd        vdd   sg13_lv_pmos  w=4.8u    l=0.13u  ng=4   $ as XMgo1
XMgo2     go         hold       vss        vss   sg13_lv_nmos  w=2.4u    l=0.13u  ng=4   $ as XMgo2
XMcut     ring1      go         ring1_pull vss   sg13_lv_nmos  w=6u      l=0.13u  ng=3   $ half of XMcut
XMcutd    vss        go         vss        vss   sg13_lv_nmos  w=6u      l=0.13u  ng=3   $ other half, gate load of go
XMstop    ring1      go         vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u         $ as XMstop, re-arms ring1

* ----------------------------------------------------------------------------
* Coarse enables, as in the dco
* ----------------------------------------------------------------------------
XMep0     bias_p     c0         enable_p0  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_p
XMzp0     enable_p0  c0         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off
XMen0     bias_n     c0         enable_n0  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_n
XMzn0     enable_n0  cbar0      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off
XMci0p    cbar0      c0         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMci0n    cbar0      c0         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMep1     bias_p     c1         enable_p1  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_p
XMzp1     enable_p1  c1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off
XMen1     bias_n     c1         enable_n1  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_n
XMzn1     enable_n1  cbar1      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off
XMci1p    cbar1      c1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMci1n    cbar1      c1         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMep2     bias_p     c2         enable_p2  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_p
XMzp2     enable_p2  c2         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off
XMen2     bias_n     c2         enable_n2  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_n
XMzn2     enable_n2  cbar2      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off
XMci2p    cbar2      c2         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMci2n    cbar2      c2         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMep3     bias_p     c3         enable_p3  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_p
XMzp3     enable_p3  c3         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ leg off
XMen3     bias_n     c3         enable_n3  vss   sg13_lv_nmos  w=0.5u    l=0.13u         $ pass bias_n
XMzn3     enable_n3  cbar3      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u         $ leg off
XMci3p    cbar3      c3         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMci3n    cbar3      c3         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter

* The p lines of the bits that are on pass bias_p through an n device
* alone, so in standby, with bias_p lifted to vdd, they rose only to about
* 0.83 V and crept up by leakage, where Newton's operating point put them
* at vdd. pd lifts them to vdd, as the DCO's p passes do.
XMzs0     enable_p0  pd_b       vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ line at vdd in standby
XMzs1     enable_p1  pd_b       vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ line at vdd in standby
XMzs2     enable_p2  pd_b       vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ line at vdd in standby
XMzs3     enable_p3  pd_b       vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ line at vdd in standby

* ----------------------------------------------------------------------------
* Ring copy, half of one stage
* ----------------------------------------------------------------------------
* Stage 1 pull-down, its input held high as ring3 is in the stopped ring
XMc1b     ring1_pull vdd        down1_base vss   sg13_lv_nmos  w=1.95u   l=0.26u  ng=6   $ half the base leg
XMd1b     down1_base bias_n     vss        vss   sg13_lv_nmos  w=19.5u   l=0.26u  ng=6   $ half the base enable
XMc1b0    ring1_pull vdd        down1_bit0 vss   sg13_lv_nmos  w=0.15u   l=0.26u         $ half of coarse bit 0
XMd1b0    down1_bit0 enable_n0  vss        vss   sg13_lv_nmos  w=1.5u    l=0.26u         $ half of coarse bit 0
XMc1b1    ring1_pull vdd        down1_bit1 vss   sg13_lv_nmos  w=0.3u    l=0.26u         $ half of coarse bit 1
XMd1b1    down1_bit1 enable_n1  vss        vss   sg13_lv_nmos  w=3u      l=0.26u         $ half of coarse bit 1
XMc1b2    ring1_pull vdd        down1_bit2 vss   sg13_lv_nmos  w=0.6u    l=0.26u  ng=2   $ half of coarse bit 2
XMd1b2    down1_bit2 enable_n2  vss        vss   sg13_lv_nmos  w=6u      l=0.26u  ng=2   $ half of coarse bit 2
XMc1b3    ring1_pull vdd        down1_bit3 vss   sg13_lv_nmos  w=1.2u    l=0.26u  ng=4   $ half of coarse bit 3
XMd1b3    down1_bit3 enable_n3  vss        vss   sg13_lv_nmos  w=12u     l=0.26u  ng=4   $ half of coarse bit 3

* Stage 2 pull-up, and its base pull-down, which re-arms ring2. With the
* bias off in standby that pull-down is off too, and a floating ring2 drew
* current through the output stage, so pd holds ring2 low.
XMa2b     up2_base   bias_p     vdd        vdd   sg13_lv_pmos  w=39u     l=0.26u  ng=6   $ half the base enable
XMb2b     ring2      ring1      up2_base   vdd   sg13_lv_pmos  w=3.9u    l=0.26u  ng=6   $ half the base leg
XMc2b     ring2      ring1      down2_base vss   sg13_lv_nmos  w=1.95u   l=0.26u  ng=6   $ half the base leg
XMd2b     down2_base bias_n     vss        vss   sg13_lv_nmos  w=19.5u   l=0.26u  ng=6   $ half the base enable
XMa2b0    up2_bit0   enable_p0  vdd        vdd   sg13_lv_pmos  w=3u      l=0.26u         $ half of coarse bit 0
XMb2b0    ring2      ring1      up2_bit0   vdd   sg13_lv_pmos  w=0.3u    l=0.26u         $ half of coarse bit 0
XMa2b1    up2_bit1   enable_p1  vdd        vdd   sg13_lv_pmos  w=6u      l=0.26u         $ half of coarse bit 1
XMb2b1    ring2      ring1      up2_bit1   vdd   sg13_lv_pmos  w=0.6u    l=0.26u         $ half of coarse bit 1
XMa2b2    up2_bit2   enable_p2  vdd        vdd   sg13_lv_pmos  w=12u     l=0.26u  ng=2   $ half of coarse bit 2
XMb2b2    ring2      ring1      up2_bit2   vdd   sg13_lv_pmos  w=1.2u    l=0.26u  ng=2   $ half of coarse bit 2
XMa2b3    up2_bit3   enable_p3  vdd        vdd   sg13_lv_pmos  w=24u     l=0.26u  ng=4   $ half of coarse bit 3
XMb2b3    ring2      ring1      up2_bit3   vdd   sg13_lv_pmos  w=2.4u    l=0.26u  ng=4   $ half of coarse bit 3

* Half loads of ring1: stage 1 pmos drains, stage 2 nmos bit gates, fixed load
XMl1p     ring1      vdd        vdd        vdd   sg13_lv_pmos  w=8.4u    l=0.26u  ng=4   $ stage 1 p drains
XMl1n     vss        ring1      vss        vss   sg13_lv_nmos  w=2.25u   l=0.26u         $ stage 2 n bit gates
XMx1      vss        ring1      vss        vss   sg13_lv_nmos  w=2.8u    l=1u            $ half fixed load

* Half loads of ring2: stage 3 gates, nmos bit drains, fixed load. The output
* stage below is full size, so its input is a share of this load.
XMl2p     vdd        ring2      vdd        vdd   sg13_lv_pmos  w=8.4u    l=0.26u  ng=4   $ stage 3 p gates
XMl2n     vss        ring2      vss        vss   sg13_lv_nmos  w=4.2u    l=0.26u  ng=2   $ stage 3 n gates
XMl2d     ring2      vss        vss        vss   sg13_lv_nmos  w=2.25u   l=0.26u         $ stage 2 n bit drains
XMx2      vss        ring2      vss        vss   sg13_lv_nmos  w=2.8u    l=1u            $ half fixed load
XMpd      ring2      pd         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ holds ring2 low in standby, half the dco's
XMpp      ring1_pull pd         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ holds ring1_pull low in standby, half the dco's
* The p stack nodes of stage 2 are held at vdd while go is low, by the
* DCO's own holds, which are already the kit's smallest device.
XMh2b     up2_base   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as XMh2b of the dco
XMh2b0    up2_bit0   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as XMh2b0
XMh2b1    up2_bit1   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as XMh2b1
XMh2b2    up2_bit2   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as XMh2b2
XMh2b3    up2_bit3   go         vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ as XMh2b3

* ----------------------------------------------------------------------------
* Fine bank copy, half of the DCO's
* ----------------------------------------------------------------------------
* Each bit is half of the DCO's on ring2, lifted or grounded by the same bit
* f, so the copy's ring2 rise moves with the code as the DCO's does (about
* 1.05 ps a fine code of restart latency at typ). Half a unit against half
* the drive keeps the DCO's delay per code. The dither unit stays grounded,
* as at frac 0. The drivers are half the DCO's per unit; one small code
* inverter a bit keeps the load on the f lines low.
XMf0      bankp0     ring2      bankp0     vdd   sg13_lv_pmos  w=0.23u   l=0.3u          $ half a unit
XMs0      bank0      f0         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu0      bank0      f0         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg0      bankp0     bank0      vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ grounds the channel
XMh0      bankp0     bank0      vdd        vdd   sg13_lv_pmos  w=0.15u   l=0.13u         $ lifts the channel
XMf1      bankp1     ring2      bankp1     vdd   sg13_lv_pmos  w=0.46u   l=0.3u          $ 1 unit
XMs1      bank1      f1         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu1      bank1      f1         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg1      bankp1     bank1      vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ grounds the channel
XMh1      bankp1     bank1      vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ lifts the channel
XMf2      bankp2     ring2      bankp2     vdd   sg13_lv_pmos  w=0.92u   l=0.3u   ng=2   $ 2 units
XMs2      bank2      f2         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu2      bank2      f2         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg2      bankp2     bank2      vss        vss   sg13_lv_nmos  w=0.3u    l=0.13u  ng=2   $ grounds the channel
XMh2      bankp2     bank2      vdd        vdd   sg13_lv_pmos  w=0.6u    l=0.13u  ng=2   $ lifts the channel
XMf3      bankp3     ring2      bankp3     vdd   sg13_lv_pmos  w=1.84u   l=0.3u   ng=4   $ 4 units
XMs3      bank3      f3         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu3      bank3      f3         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg3      bankp3     bank3      vss        vss   sg13_lv_nmos  w=0.6u    l=0.13u  ng=4   $ grounds the channel
XMh3      bankp3     bank3      vdd        vdd   sg13_lv_pmos  w=1.2u    l=0.13u  ng=4   $ lifts the channel
XMf4      bankp4     ring2      bankp4     vdd   sg13_lv_pmos  w=3.68u   l=0.3u   ng=8   $ 8 units
XMs4      bank4      f4         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu4      bank4      f4         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg4      bankp4     bank4      vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u  ng=8   $ grounds the channel
XMh4      bankp4     bank4      vdd        vdd   sg13_lv_pmos  w=2.4u    l=0.13u  ng=8   $ lifts the channel
XMf5      bankp5     ring2      bankp5     vdd   sg13_lv_pmos  w=7.36u   l=0.3u   ng=16  $ 16 units
XMs5      bank5      f5         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ code inverter
XMu5      bank5      f5         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ code inverter
XMg5      bankp5     bank5      vss        vss   sg13_lv_nmos  w=2.4u    l=0.13u  ng=16  $ grounds the channel
XMh5      bankp5     bank5      vdd        vdd   sg13_lv_pmos  w=4.8u    l=0.13u  ng=16  $ lifts the channel
XMfd      vss        ring2      vss        vdd   sg13_lv_pmos  w=0.23u   l=0.3u          $ half the dither unit, grounded

* ----------------------------------------------------------------------------
* Output stage and osc loads, as in the dco and its next stages
* ----------------------------------------------------------------------------
XMo1      tap        ring2      vdd        vdd   sg13_lv_pmos  w=1.65u   l=0.13u         $ as XMo1 of the dco
XMo2      tap        ring2      vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u         $ as XMo2
XMo3      osc        tap        vdd        vdd   sg13_lv_pmos  w=6u      l=0.13u         $ as XMo3
XMo4      osc        tap        vss        vss   sg13_lv_nmos  w=3u      l=0.13u         $ as XMo4
XMld1     osc_load1  osc        vdd        vdd   sg13_lv_pmos  w=3.4u    l=0.13u         $ dither gate inputs
XMld2     osc_load1  osc        vss        vss   sg13_lv_nmos  w=3.2u    l=0.13u         $ dither gate inputs
XMld3     osc_load2  osc        vdd        vdd   sg13_lv_pmos  w=1.4u    l=0.13u         $ clk_buf input
XMld4     osc_load2  osc        vss        vss   sg13_lv_nmos  w=0.7u    l=0.13u         $ clk_buf input

* ----------------------------------------------------------------------------
* Divider clock and retime path, as in the divider
* ----------------------------------------------------------------------------
XMc1      clock_bar  osc        vdd        vdd   sg13_lv_pmos  w=2u      l=0.13u         $ as XMc1 of the divider
XMc2      clock_bar  osc        vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ as XMc2
XMc3      clock      clock_bar  clock_up   vdd   sg13_lv_pmos  w=10u     l=0.13u         $ as XMc3, clock gate open
XMc5      clock_up   vss        vdd        vdd   sg13_lv_pmos  w=10u     l=0.13u         $ as XMc5, stop low
XMc4      clock      clock_bar  vss        vss   sg13_lv_nmos  w=3u      l=0.13u         $ as XMc4
XMc6      clock      vss        vss        vss   sg13_lv_nmos  w=1u      l=0.13u         $ as XMc6, off
XMk1      tick       clock_bar  vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ count flop clock load
XMk2      tick       clock_bar  vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ count flop clock load
XMlcp     vdd        clock      vdd        vdd   sg13_lv_pmos  w=7.3u    l=0.13u         $ clocked pmos gates
XMlcn     vss        clock      vss        vss   sg13_lv_nmos  w=3.4u    l=0.13u         $ clocked nmos gates less XM47

* Retime output. retime falls at the clock rise as at the launching rise of
* the divider, whose retime_eval then stays high. It is re-armed by go.
* Both devices and the driver are twice the divider's for the detector's
* ref_clk input, which loads ref_late about three times as much as div_clk.
* In standby go stays low, so XM45 holds retime high, and pd holds it too.
* A floating retime had drawn about 12 uA at fast through the driver.
XM46      retime     vdd        retime_foot vss  sg13_lv_nmos  w=1.2u    l=0.13u  ng=2   $ twice XM46
XM47      retime_foot clock     vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u  ng=2   $ twice XM47
XM45      retime     go         vdd        vdd   sg13_lv_pmos  w=0.8u    l=0.13u         $ re-arm, as XM45's drain
XMps1     pd_b       pd         vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ pd inverter
XMps2     pd_b       pd         vss        vss   sg13_lv_nmos  w=0.15u   l=0.13u         $ pd inverter
XMps3     retime     pd_b       vdd        vdd   sg13_lv_pmos  w=0.3u    l=0.13u         $ holds retime high in standby
XM48      ref_late   retime     vdd        vdd   sg13_lv_pmos  w=2.4u    l=0.13u  ng=2   $ twice the div_clk driver
XM49      ref_late   retime     vss        vss   sg13_lv_nmos  w=1.2u    l=0.13u  ng=2   $ twice the div_clk driver

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw1       ring1      vss        2.5f            $ half the ring's estimate
Cw2       ring2      vss        2.5f            $ half the ring's estimate
Cw3       ring1_pull vss        1f              $ half the ring's estimate
Cw4       tap        vss        1f              $ as the dco
Cw5       osc        vss        3.5f            $ dco and divider estimates
Cw6       hold       vss        0.5f            $ as the dco
Cw7       go         vss        2f              $ as the dco
Cw8       clock_bar  vss        0.5f            $ as the divider
Cw9       clock      vss        2f              $ as the divider
Cw10      retime     vss        0.5f            $ as the divider
Cw11      ref_late   vss        3f              $ wire estimate
Cw12      arm        vss        0.5f            $ wire estimate

.ends restart_replica
