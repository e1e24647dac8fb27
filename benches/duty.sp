Fretick loaded output duty cycle
* ----------------------------------------------------------------------------
* duty.sp    loaded output duty cycle of dco and clk_buf
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Code near 800 MHz at the typical corner: c = 5, f = 63, no dither
* ----------------------------------------------------------------------------
* Every code pin is driven by a kit buffer whose input sits on a supply rail.
Xc0       c0        vdd       vdd_logic 0         sg13g2_buf_2
Xc1       c1        0         vdd_logic 0         sg13g2_buf_2
Xc2       c2        vdd       vdd_logic 0         sg13g2_buf_2
Xc3       c3        0         vdd_logic 0         sg13g2_buf_2
Xf0       f0        vdd       vdd_logic 0         sg13g2_buf_2
Xf1       f1        vdd       vdd_logic 0         sg13g2_buf_2
Xf2       f2        vdd       vdd_logic 0         sg13g2_buf_2
Xf3       f3        vdd       vdd_logic 0         sg13g2_buf_2
Xf4       f4        vdd       vdd_logic 0         sg13g2_buf_2
Xf5       f5        vdd       vdd_logic 0         sg13g2_buf_2
Xdith     dith      0         vdd_logic 0         sg13g2_buf_2
Xpd       pd        0         vdd_logic 0         sg13g2_buf_2

* ----------------------------------------------------------------------------
* Run and reference
* ----------------------------------------------------------------------------
* run rises at 1 ns and the reference at 2 ns releases the ring.
vrun      run_src   0         pwl(0 0 1n 0 1.1n {vdd})
vref      ref_src   0         pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
Xrun      run       run_src   vdd_logic 0         sg13g2_buf_2
Xref      ref_clk   ref_src   vdd_logic 0         sg13g2_buf_2

* ----------------------------------------------------------------------------
* Oscillator, its other loads, clock driver and PHY load
* ----------------------------------------------------------------------------
vdd       vdd       0         {vdd}
vlogic    vdd_logic 0         {vdd}
Xdco      c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 dith run pd ref_clk osc rbn rbp vdd 0 dco
Xdivider  divider_in osc      vdd       0         sg13g2_inv_2       $ divider input
Xdither   dither_in  osc      vdd       0         sg13g2_inv_2       $ dither gate input
Xbuf      osc       clk_out   vdd       0         clk_buf
Xload     clk_out   0                   cap_cmim  w=11.5u   l=11.5u   $ 200 fF PHY load
Cw1       osc       0         10f       $ wire estimate
Cw2       clk_out   0         5f        $ wire estimate

* ----------------------------------------------------------------------------
* Measurement check
* ----------------------------------------------------------------------------
* The same measurement reads this pulse first. It is high for 40 % of the
* period at vdd/2, so a swapped edge reads 60 % and the run is voided.
vcheck    check     0         pulse(0 {vdd} 3n 100p 100p 400p 1.25n)

* ----------------------------------------------------------------------------
* Duty over 12 cycles, after 6 cycles of settling
* ----------------------------------------------------------------------------
.control
option method=trap
tran 5p 36n
let mid       = 0.5 * v(vdd)[0]
let found     = 0
let check_pct = 0
let duty_pct  = 0
let index     = 0
foreach node check clk_out
  meas tran first when v($node)=$&mid rise=7
  meas tran last  when v($node)=$&mid rise=19
  let high_sum = 0
  let k = 7
  while k < 19
    meas tran high_start when v($node)=$&mid rise=$&k
    meas tran high_end   when v($node)=$&mid fall=1 td=$&high_start
    let high_sum = high_sum + high_end - high_start
    let k = k + 1
  end
  let found = 100 * high_sum / (last - first)
  if index = 0
    let check_pct = found
  else
    let duty_pct = found
    let frequency_mhz = 12e-6 / (last - first)
  end
  let index = index + 1
end
if abs(check_pct - 40) > 0.01
  echo "Error: the duty measurement read $&check_pct % on the 40 % check pulse"
end
echo "duty_pct = $&duty_pct"
echo "frequency_mhz = $&frequency_mhz"
* processor time of the deck's analyses, a note that no row reads
echo "note: processor time of the transient below, ngspice rusage"
rusage time
.endc

.end
