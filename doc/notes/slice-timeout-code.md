# Slice: timeout code 3 cuts decisions at ff_hot

## 1 Seen

With code 3 on dly2..dly0, the whole configuration (`signoff run signoff/ocoslice.toml`) showed evaluation times at ff_hot of up to 1.59 ns for decisions that were not metastable, against a timeout of 1.61 ns measured at vin = 0. At ss_cold the longest ordinary decision took 2.54 ns against a 2.87 ns timeout.

## 2 Cause

The code was chosen from the ss_cold budget (2.0 ns for a 1 LSB decision). The comparator's tail switch is kept small to hold the offset, and at 125 C its current falls, so the comparator is almost as slow at ff_hot as at ss_cold, while the timeout line speeds up by 1.75 times from ss_cold to ff_hot. A timeout that fires on a decision with several LSB of residue leaves an error larger than the 1 LSB that a metastable decision may cost.

## 3 Fix

The slice runs at code 4: 3.38 ns at ss_cold, 2.30 ns at tt and 1.98 ns at ff_hot (clkgen bench). Codes 4 to 7 are legal. The longer timeout only lengthens the rare metastable decision.
