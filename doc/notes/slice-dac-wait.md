# Slice: DAC wait too short at the fast corners

## 1 Seen

The first slice runs at vin = 0.183 V left 7.5 LSB of the MSB step unsettled at the next clk rise at tt, and 6.7 LSB at ff_hot with vin = 0 (`signoff sim signoff/ocoslice.toml slice`, figure dac_settle_d6_lsb). The codes were still right because the comparator kept integrating while the top plates moved, but a residue near a threshold would have been decided on a plate that had not arrived.

## 2 Cause

The DAC wait line in clkgen was sized for 2.0 ns at ss_cold. Its long-channel stages speed up by about 2.1 times from ss_cold to ff_hot, while the CDAC settles with a time constant of about 0.25 ns at ff_hot, little faster than at ss_cold, because the lvt drivers are strong at -40 C and slow at 125 C. The wait shrank to 0.9 ns at ff_hot, of which the logic's rdy-to-control delay took about 0.45 ns.

## 3 Fix

The two capacitors of the DAC wait line grew from 2 x 2 and 3.5 x 3.5 um to 3.8 x 3.8 and 6.2 x 6.2 um, so the wait is sized at ff_hot, where the ratio of wait to DAC time constant is smallest. The start wait, which shares the line, grew with it. The cost is about 1.5 ns a bit at ss_cold, where the conversion still ends well inside 70 ns.

The first measurement of the settling compared the top plates at each clk rise with a prediction from the alpha of the sampling step. That prediction is off by about 2% of each step, because the top-plate parasitic capacitance changes with the common mode, and it read as a constant 1.3 LSB error at every bit. The figure now extrapolates the remaining error from the decay of the last 300 ps before the clk rise. Where the plate has already settled, the solver's step-to-step wiggle (a few thousandths of an LSB) gave ratios near one and extrapolated errors of over 1 LSB, so changes under 0.02 LSB are no longer extrapolated.
