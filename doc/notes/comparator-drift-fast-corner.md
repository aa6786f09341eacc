# Comparator offset drift at the fast corner

## 1 What was seen

The specification's linearity row names no corner. At ff_hot, 300 model instances (`make linearity-ff-hot` on the comparator of commit 00f9200) passed 292 of 299 (97.7 %), against 99 of 100. The DNL was 0.54 LSB at the 99th percentile and 0.71 LSB at worst. One instance (seed 181) gave no figure, because a run of its threshold search 21 uV from the fitted threshold decided the other way, and the search accepts 20 uV.

The seven failing instances are exactly the seven whose offset moves by more than 2 mV between the d7 and d0 common modes (0.352 and 0.624 V at ff_hot), and they fail at the major transitions. The drift sigma was 0.84 mV over the 299 instances. The CI row linearity_corners runs seeds 1 to 100, none of which drifts past 2 mV (worst DNL 0.458 LSB). Seeds 101 to 200 hold five such instances and seeds 201 to 300 two.

The bisection bench (comp_offset) at ff_hot gave a drift sigma of 1.18 mV between 0.3 and 0.65 V and 0.88 mV between 0.352 and 0.624 V (30 seeds, extracted cell). At the model's common modes the two benches agree seed by seed (the bisection half of `make linearity-ff-hot` was run by hand with 30 seeds: `signoff sim sweeps/linearity.toml comp_offset --corner ff_hot --samples 30 --at vicm=0.65 --at vcm7=0.352 --at vcm0=0.624`). Over seeds 1 to 30 the offsets differ by at most 0.09 mV and the drifts by at most 0.034 mV (`scripts/drift_table.py` on the two runs). The model reads the drift correctly, and the CI sample was a lucky one.

## 2 Cause

A 10 mV threshold step in series with one device's gate moved the offset as listed below (ff_hot, schematic, nominal devices, comp_offset at 0.3 and 0.65 V).

| Device stepped | Offset at 0.3 V (mV) | Offset at 0.65 V (mV) |
|---|---|---|
| Input pair | -9.99 | -9.99 |
| Cross-coupled PMOS, 16/0.35 lvt | 3.43 | 1.49 |
| Cross-coupled NMOS, 3/0.25 | 0.62 | 0.85 |
| dp or raw reset | 0.00 | 0.00 |

The PMOS share falls from 0.34 to 0.15 of their threshold step between the two common modes, against 0.19 and 0.12 at tt (design note on comparator offset drift). With the 3/0.3 weak tail, the pair integrates at a current density whose gain at 0.3 V hands over to the PMOS sooner than at 0.65 V, and at ff_hot that gap doubles. The input pair's share does not move with common mode. A 1 % width step on a cross-coupled PMOS or on the pair moved the drift by 0.12 and 0.06 mV, so the mismatch of their current factors adds little.

## 3 Attempts

Each line below is one schematic variant, with the move of the drift for a 10 mV threshold step on one cross-coupled PMOS at ff_hot (comp_offset, nominal devices) and the 1 LSB decision at ss_cold (comp_cell, schematic, slower polarity). The drift's sigma scales with that move times the PMOS threshold sigma, which falls with the root of their area.

| Variant | Drift per 10 mV (mV) | Decision at ss_cold (ns) |
|---|---|---|
| Before: weak tail 3/0.3 (two fingers), strong 3/0.15 | 1.93 | 2.45 |
| 1: cross-coupled PMOS 24/0.35 | 1.82 | 2.57 |
| 1: cross-coupled PMOS 32/0.35 | 1.67 | 2.70 |
| 1: cross-coupled PMOS 48/0.35 | 1.46 | 2.96 |
| 1: cross-coupled PMOS 24/0.5 | 3.05 | 2.76 |
| 1: cross-coupled PMOS bodies on their sources | 2.87 | 2.37 |
| 2: weak tail 6/0.6 | 1.88 | 2.50 |
| 2: weak tail 2/0.3 | 1.35 | 2.62 |
| 2: weak tail 2/0.3, strong 5 | 1.29 | 2.47 |
| 2: weak tail 1.5/0.3 (two fingers), strong 6 | 0.88 | 2.49 |
| 2: weak tail 1.5/0.3 (two fingers), strong 8 | 0.91 | 2.44 |
| 2: weak tail 1/0.3, strong 6 | 1.11 | 2.54 |
| 2: weak tail 1.5/0.3, strong 7.5 (drawn, section 4) | 0.88 | 2.45 |
| 3: weak tail 1.5/0.3, strong 3, delay inverters 0.35 long | 2.17 | 2.43 |
| 3: weak tail 1.5/0.3, strong 4.5, delay inverters 0.35 long | 2.17 | 2.23 |
| 3: weak tail 3/0.3, strong 0.42/0.15 | 1.99 | 2.91 |
| 3: weak tail 3/0.3, strong 4.5/0.15 | 1.93 | 2.36 |

Wider PMOS (attempt 1) lower the drift through their area, at 0.25 ns of decision time for each doubling. Longer or body-tied PMOS make it worse. A weaker integrating tail (attempt 2) lowers the current density of the pair and with it the PMOS share at 0.3 V. Below 1.5/0.3 the share at 0.65 V rises again. The strong tail does not change the drift, so it wins the decision time back, but it must still join after the four slow inverters. With the delay shortened (attempt 3) it joins while the pair integrates and the drift rises above its first value.

On the weak tail 1.5/0.3 with the 8/0.15 strong tail, the schematic's drift sigma at ff_hot fell from 1.24 to 0.74 mV between 0.3 and 0.65 V (30 seeds). The rest is the NMOS pair's threshold mismatch (0.29 mV of drift per 10 mV) and the PMOS current factors.

## 4 The drawn attempt and its power

The weak tail became one 1.5/0.3 finger and the strong tail 7.5/0.15, drawn as its two fingers and three more right of the weak tail under the tail rail, with clkd brought to them in metal2. DRC was zero in both decks and LVS matched. The extracted cell's drift sigma at ff_hot fell to 0.676 mV between 0.3 and 0.65 V (30 seeds, 1.18 mV before), 0.693 mV at ss_cold, and its 1 LSB decision at ss_cold was 2.96 ns (2.88 ns before, `signoff run signoff/comparator.toml`).

The clean-clone CI run of that change (commit 1bdcbe1, kept on the branch drift-ff-hot-runs, not on main) failed. The slice drew 411 to 428 uW at tt over the twelve inputs, against the specification's 400 uW, and the timeout bench stored 1 where the rule stores 0. The strong tail stays on for the regeneration delay after clk falls, while the dp and dn resets already pull the drains to ground through the pair, and 7.5 um of it carries 2.5 times the old crowbar current. On the schematic slice at tt (vin = -0.0013 V) the power was 319.6 uW with the old tails and 364.3 uW with the new ones.

With the delay line's last stage turned into a NAND of clkd3 and clk, the strong tail turns off at the clk fall and on after the delay as before. That schematic drew 306.8 uW in the same run, 13 uW under the old tails, and decided in 2.51 ns at ss_cold. It was not drawn. The clock row has no room beside the last delay stage for the NAND's clk-gated PMOS and series NMOS, because the strong tail's own fingers and the clkd strap occupy it, and clk would have to cross the row on metal4.

## 5 Result

The comparator stays as it was, and the row linearity_drift (0.6 mV sigma of the linearity instances' drift at tt, ss_cold and ff_hot) stands on `signoff/pending` with the specification's linearity at ff_hot. The mend is the weaker integrating tail with a strong tail gated by clk, drawn with the delay line and its clk route moved to make room.
