# The slice at ff, 125 C, 1.62 V

## 1 What was seen

With the drawn comparator and its tail pins, the slice was run at the seven crossings at -0.0013 and 0.495 V (`signoff sim sweeps/crossings.toml slice --corner ss_hot_low,ff_cold_high,ff_hot_low,sf_cold_low,fs_cold_low,tt_rc_high,tt_rc_low --at vin=-0.0013,0.495`). At ff_hot_low, 0.495 V read 252 against an ideal 250, and missed the function row by 1 LSB. Every other crossing held the row. With the comparator's schematic in the slice the same input read 251, and -0.495 V read 4 against 5, at the row's edge on both sides (slice bench at ff_hot_low, schematic and drawn comparator).

## 2 Not the comparator

The slice was run at ff_hot_low with an ideal comparator in place of the transistor one: a behavioural cell with no input current, whose decision follows the sign of the top-plate difference while clk is high (a scratch cell, not in the project). It read 8 against 9 at -0.495 V and 247 against 246 at 0.495 V, again 1 LSB outward at both ends. The transfer is wider than the charge-measured full scale without any comparator capacitance, so the term lies in the sampler and the CDAC. The drawn comparator moved 0.495 V from 251 to 252. Its 2 fF between inp and inn alone widens the transfer by 0.27 %, twice its value over the DAC capacitance, because only the difference of the top plates sees it: about 0.35 LSB at the ends.

## 3 What the waveforms show

- At the sampling edge the transmission gates' PMOS (lvt, 60/0.35, gate at vdd when off) inject their channel charge, and the top plates jump 45 mV (0.65 V input) and 121 mV (1.15 V input) above their inputs. At 1.62 V the gate of the higher plate's PMOS then sits only 0.35 V above its source, about one lvt threshold at ff and 125 C, so that switch is not off. The plates relax towards their inputs after the held difference is read: it moved by 7.5 mV in the 0.25 ns before the bottom plates fell (ideal comparator, -0.495 V).
- Each DAC step of the conversion is about 1.1 % shorter than the attenuation that the bottom-plate step measures, on the raised side: 283.75 mV for a 300 mV bottom-plate step against 285.6 mV from the measured attenuation of 0.9519 (first step, -0.495 V, ideal comparator). A step that comes out short leaves more steps to cancel the held difference, so the code moves outwards at both ends.
- With the four PMOS of the sampler (switches and dummies) made regular-Vt in a scratch copy, the shortfall fell from 1.28 to 0.47 LSB after seven steps, and the codes read 9 against 10 and 246 against 245. The same copy fails to track at ss_cold: 36 LSB of settling error at full scale, against 0.009 LSB with the lvt switches (sampler bench at ss_cold). Regular-Vt switches are therefore not the fix.

## 4 Status

The case is kept as the row function_ff_hot_low in `signoff/crossings.toml` and stands on the pending list. The mend that is left to try is in the sampler: stop the relaxation after the sampling edge, for example half-size dummy switches on the opposite clock phase that take back the PMOS channel charge. The part of the shortfall that remains with regular-Vt switches (0.47 LSB) is not explained.
