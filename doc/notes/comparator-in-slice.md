# The drawn comparator in the slice

## 1 What was seen

The first clean CI run with the drawn comparator and clock generator simulated in the slice missed the function row at ff_hot: vin = -0.495 V gave code 3 against an ideal 5, and -0.387 V gave 30 against 32 (`signoff run signoff/ocoslice.toml` inside `.ci/run`). Every other row of the slice held, and the comparator's and the clock generator's own configurations passed. With the comparator's schematic in the slice the same two inputs gave 4 and 31, 1 LSB off and within the row.

## 2 What it is not

- Settling. The same run left 0.73 LSB of settling at the first clk rise at -0.387 V, from a start wait of 1.84 ns. With the wait resistor lengthened from 13 to 16 um the settling left fell to 0.09 LSB, and the codes stayed at 3 and 30 (`signoff sim signoff/ocoslice.toml slice --corner ff_hot --at vin=-0.495,-0.387`).
- The timeout. At ff_hot every cycle ends on the timeout, because valid rises 0.6 to 0.9 ns after the SR latch has flipped. At code 5 the codes were again 3 and 30 (`signoff sim sweeps/timeout.toml slice --corner ff_hot --at code=5`).
- Offset. The drawn cell's offset is 0.44 mV at 0.3 V and 0.50 mV at 0.65 V at ff_hot (comp_offset, no mismatch).
- The 2 fF between the drawn cell's inp and inn buses alone. Added to the schematic as a capacitor, it left the codes at 4 and 31 (slice at ff_hot, -0.495 and -0.387 V).

## 3 Cause

Each DAC step of the conversion moves the top-plate difference by less than the attenuation that the bottom-plate step measures. Read from the slice's waveforms at ff_hot and -0.495 V (the top-plate difference just before each clk rise against the sum of the steps times the measured attenuation of the raised side), the drawn cell's first five steps fell short by 0.90, 1.30, 1.57, 1.73 and 1.81 LSB in total, about 1.4 % of each step.

In reset both tail switches are off, and the tail floated at about the lower input plus a threshold, so the pair sat at the edge of conduction and the tail tied the two top plates together. The drawn cell's tail carries 15 fF of wiring and its inputs 1.3 fF each to the tail, which makes that tie stronger. Each variant below was simulated in the slice at ff_hot at -0.495 and -0.387 V:

| Comparator in the slice | Codes (ideal 5, 32) | Shortfall after five steps (LSB) |
|---|---|---|
| drawn cell, floating tail | 3, 30 | 1.81 |
| drawn cell's devices without its wiring capacitance | 4, 31 | 1.39 |
| schematic with the 2 fF inp-inn capacitance | 4, 31 | 1.73 |
| schematic, tail held at ground in reset | 5, 31 | 1.26 |
| drawn cell, tail held at ground in reset | 4, 31 | 1.60 |

A scratch bench run outside the project (two 1.5 pF top plates driven through their bottom plates, the comparator clocked as in the slice, ff_hot, -0.495 V) showed the same order: the input-referred error after seven steps was -2.45 mV for the drawn cell, -1.01 mV for the schematic and -0.66 mV for the schematic with the tail held in reset.

## 4 Change

Two NMOS switches (gate clkb) hold the tail at ground in reset, drawn abutted to the dp and dn resets on a shared ground column. The pair is then off in reset and each input's charge depends on its own top plate alone. In reset the pair first pulls the tail down to its turn-on level through the dp and dn resets, and the pins take it on to ground.

The tail now starts each evaluation from ground, which cost 0.2 ns of the 1 LSB decision at ss_cold (2.65 against 2.45 ns, schematic, comp_cell); the weak tail switch was widened from 1.5/0.3 to 3/0.3 in two fingers to win it back. The first pins were 1/0.15. The strong tail stays on for the regeneration delay after clkb rises, and drove them through that delay: the slice drew 378 uW at tt in the clean-clone CI run of commit 70f8541. Pins of 1/0.6 bring that to 369 uW (slice at tt, vin = 0.183 V, drawn comparator). Of the rise from the 325 uW of the CI run with the comparator's schematic in the slice, the tail changes take 14 uW (339 uW with the new comparator's schematic in the slice, same bench and input) and the drawn cell's wiring 30 uW.

The drawn cell decides in 2.87 ns at ss_cold, 1.75 ns at tt and 1.40 ns at ff_hot (`signoff run signoff/comparator.toml`), against 2.93 ns at ss_cold before. The slice's configuration simulates the drawn comparator again. At ff_hot, -0.495 and -0.387 V read 4 and 31, 1 LSB off and within the row (`signoff sim` of the slice bench at ff_hot with the comparator's layout key).

The shortfall that is left, about 1.2 % of each step with the schematic and the tail held, is not the tail. It is not explained yet, and stays as a term for the model to compute from block runs.

## 5 Cost

Held at ground, the tail reaches the pair's turn-on level, the common mode plus a threshold, later at 0.65 V common mode than at 0.3 V, so the integration before the strong tail joins depends on common mode. The offset drift of the drawn cell rose from 0.350 mV (clean CI run of commit 48f823a) to 0.706 mV sigma over 30 seeds at tt; the offset sigmas are 2.74 mV at 0.3 V and 2.32 mV at 0.65 V (`signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 30 --at vicm=0.65`). That is the fourth attempt of the design note on comparator offset drift. The slice's conversion at tt takes 45.3 ns at 0.183 V against 41.7 ns with the new comparator's schematic in the slice (the same two runs), from the drawn cell's slower evaluation.

## 6 Layout slips on the way

- Two-finger resets. The first drawing made each dp or dn reset a two-finger device with the tail pin as its second finger. At l = 0.15 the kit's generator puts the two gate contacts on opposite sides of the diffusion, and the lower one landed on the ground column, so one finger's gate sat on vss (LVS: 29 nfet in the layout against 28). The pins are now separate devices abutted to the resets, with their gates bridged as elsewhere in the cell.
- Input shield. Moving the inp and inn buses apart for a vdd shield between them put the via pads of one bus onto the gate-contact rows of the other row of the pair, and shorted inp to inn (LVS). The buses went back to their place; the 2 fF between them stays (section 2).
