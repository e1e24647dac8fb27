<!-- ---------------------------------------------------------------------------
ref_rx_hysteresis_hot.md    receiver hysteresis under 100 mV when fast and hot
---------------------------------------------------------------------------- -->
# Receiver hysteresis under 100 mV when fast and hot

## 1. Failure

At the crossing of fast transistors with 105 C and 1.14 V (ff, bcs passives), the receiver bench
(benches/blocks/ref_rx_tb.sp, schematic) gave 80 mV of hysteresis against the plan's 100 mV. The
same bench gave 136 mV at typ and 207 mV at ss, 1.14 V, -40 C. A scratch deck of the receiver alone
swept at DC over ss, tt and ff, -40, 27 and 105 C and 1.14 and 1.26 V gave 98 mV at tt, 1.26 V,
105 C and 79 mV at ff, 1.26 V, 105 C as well, so typical silicon missed the budget when hot.

## 2. Cause

The feedback devices were a fifth of the width of the input stack. Each threshold lies where the
input stack overcomes its feedback device, whose gate drive is the supply less a threshold voltage.
Heat and fast process lower the threshold voltages and move both thresholds toward vdd/2, so the
hysteresis fell by about 0.5 mV/K. The three sign-off corners pair fast process with cold, where the
hysteresis was 132 mV, so they never showed the low end.

## 3. Fix

The feedback devices are now three tenths of the input stack (0.6 um nMOS, 1.2 um pMOS). The
scratch sweep gives 123 mV at ff, 1.14 V, 105 C and 249 mV at most (ss, 1.26 V, -40 C), with the
centre within 10 mV of vdd/2. The receiver bench gives 123 mV at ff, 1.14 V, 105 C, 184 mV at typ
and 241 mV at ss, 1.14 V, -40 C. The delay on 100 ps edges grew by 6 ps at most. The delay on 2 ns
edges grew with the hysteresis, which leaves that budget further out of reach (design note on the
receiver delay on 2 ns edges).
