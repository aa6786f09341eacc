# Comparator at exact balance

## 1 What was seen

With inp equal to inn in a transient, the raw outputs rose together to the metastable level and then parted after 0.86 to 1.8 ns of evaluation, after which valid rose. A 5 ns hold at balance was not obtained at any corner (`signoff sim signoff/ocoslice.toml comp_decision`, corners tt, ss_cold and ff_hot).

## 2 Cause

The balanced state is an unstable equilibrium with a regeneration time constant of about 70 ps at tt. Any asymmetry grows by e^75 in 5 ns, and the simulator's own rounding (about 1e-11 V, seen on the SR latch's balanced operating point) is enough. With the input held 0.1 mV either side of balance, and with the SR latch holding either decision, the StrongArm followed the input every time, so the latch state does not decide a balanced input.

## 3 Change

Valid is an XOR of the two thresholded raw outputs, so it needs one output above the detector threshold while the other is below it, which is a decision. The check is made in two parts. The metastable level and valid are taken from a balanced operating point with clk held high, and in the transient valid is judged from clk rising until the raw outputs part by 10 mV. The SR latch is driven through two inverters a side, so that the held decision no longer loads the raw nodes unequally.
