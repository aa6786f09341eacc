# Comparator offset drift between the d7 and d0 common modes

## 1 What was seen

The first comparator (3/0.15 tail switch, 52/0.5 lvt pair, 8/0.35 lvt cross-coupled PMOS, 2/0.15 NMOS) gave an offset drift of 1.36 mV sigma between 0.3 and 0.65 V common mode over 30 seeds, and 1.27 mV over 300. The drift is DNL at the major transitions, so the linearity row cannot hold 99 of 100 instances with it. The design target is 0.4 mV.

## 2 Cause

A 10 mV threshold step on one cross-coupled PMOS moved the input offset by 0.27 to 0.32 of it at 0.3 V and by 0.14 at 0.65 V (tt, nominal devices, bisection). Times the pair's threshold difference (10.89 mV um over the root of 2.8 um², twice) that difference of sensitivities is 1.26 mV, which is the measured drift. The NMOS pair and the reset switches contribute almost nothing.

At 0.3 V the input pair leaves saturation once its drains pass the gate voltage plus its threshold (about 0.85 V at tt), which happens within 0.2 ns of clk, while the cross-coupled PMOS need their drains well above that to conduct. From then on the pair acts as a switch, and a threshold step on a cross-coupled PMOS moves its drain and so its current. At 0.65 V the pair keeps its headroom longer. Tying the PMOS bodies to their sources or to the tail, a plain-Vt cross-coupled pair, a longer pair, an lvt NMOS pair and extra drain capacitance each changed the difference by less than a quarter or made it worse.

Note that the kit's minimum-length NMOS matches worse than its area suggests: 80 instances of a 2/0.15 nfet_01v8 gave a threshold sigma of 11.7 mV against 6.1 mV from the area law, while the lvt PMOS follow it.

## 3 Attempts

The following table lists the attempts, in order. The first three figures of each row come from a 30-seed bisection of the comparator in the circuit of comp_offset.sp at tt, run outside the project with the kit's mismatch models and seeds 1 to 30. The decision time is the 1 LSB decision at 0.64 V at ss_cold (comp_decision.sp circuit).

| Attempt | Offset sigma 0.3 / 0.65 V (mV) | Drift sigma (mV) | Decision (ns) |
|---|---|---|---|
| First design | 3.22 / 2.70 | 1.23 | 1.69 |
| 1: cross-coupled PMOS 16/0.35 | 2.79 / 2.62 | 0.82 | 1.94 |
| 2: as 1, tail switch 1.5/0.15 | 2.77 / 2.66 | 0.63 | 2.88 |
| 3: as 1, integrating and regeneration tails | 3.23 / 3.13 | 0.54 | 2.44 |
| 3, final: pair 60/0.5, NMOS pair 3/0.25 | 3.04 / 2.86 | 0.47 | 2.51 |
| 4: as 3, tail held at ground in reset | 3.07 / 2.81 | 0.59 | 2.65 |
| 4, weak tail 2.5/0.3 | 3.03 / 2.83 | 0.47 | 2.45 |
| 4, weak tail 3/0.3 (final) | 3.05 / 2.83 | 0.52 | 2.37 |
| 4, weak tail 3.5/0.3 | 3.07 / 2.83 | 0.59 | 2.29 |
| 4, two delay inverters | 2.03 / 1.76 | 0.79 | 2.28 |

Attempt 2 shows that a weaker tail lowers the drift, because the pair integrates longer at a lower current before the PMOS take over. The decision time then misses the clock budget by far. Attempt 3 keeps the weak switch (1.5/0.3) for the integration only and adds a strong one (3/0.15) after four slow inverters, about 0.3 ns at tt, for the regeneration. A self-timed version, whose strong switch waited for both drains to rise, decided too late at ss_cold.

## 4 Result

The final design is attempt 3 with the larger pair and a longer NMOS pair. `signoff sim signoff/ocoslice.toml comp_offset --corner tt --schematic --samples 30 --at vicm=0.65` gives offset sigmas of 2.62 mV at 0.3 V and 2.33 mV at 0.65 V, within the 3.2 mV target, and a drift sigma of 0.556 mV, which misses 0.4 mV. Over 300 seeds (`make offset-300`, run with `--schematic` before the comparator was drawn) the offset sigmas are 2.64 and 2.51 mV and the drift sigma is 0.431 mV, with no undecided search step. The design's drift therefore lies just above 0.4 mV, and its 30-seed sample reads 29 % high. The row comparator_drift stays on the pending list with both figures.

The cost is decision time and energy: the 1 LSB decision at 0.64 V takes 2.51 ns at ss_cold (1.69 ns before), and the slice's power at tt rose from 235 to 264 uW. The clock generator's DAC wait was rebuilt to win the time back (clkgen design notes).

## 5 Fourth attempt: tail held in reset

The drawn comparator in the slice needed its tail held at ground in reset (design note on the drawn comparator in the slice). The rows of attempt 4 above were run with `signoff sim` of comp_offset (tt, `--schematic`, 30 seeds, `--at vicm=0.65`) and comp_cell (ss_cold, `--schematic`) on schematic variants with a single 0.42/0.15 tail pin; the decision column of these rows is comp_cell's 1 LSB decision, which reads about 0.06 ns faster than comp_decision's. The 3/0.3 weak tail was kept for its decision time at about the old drift.

On the drawn cell the drift rose more than on the schematic: 0.706 mV sigma over 30 seeds at tt, with offset sigmas of 2.74 mV at 0.3 V and 2.32 mV at 0.65 V (tail pins 1/0.6; 0.712 mV with the first pins of 1/0.15) (`signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 30 --at vicm=0.65`), against 0.350 mV for the drawn cell with the floating tail. Over 300 seeds (`make offset-300`, drawn cell with the tail pins) the offset sigmas are 2.59 and 2.41 mV and the drift sigma is 0.565 mV, with no undecided search step; the 30-seed sample again reads high, by 25 %. Started from ground, the tail reaches the pair's turn-on level, the common mode plus a threshold, later at 0.65 V than at 0.3 V, so the time that the pair integrates before the strong tail joins depends on common mode; the drawn tail's 15 fF of wiring makes that delay longer. A tail start that does not depend on common mode (the strong tail timed from the tail's own rise, or a tail held near the pair's turn-on level) was not tried. The row stays pending, with 0.350 mV as its best figure.
