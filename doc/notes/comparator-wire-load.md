# Comparator: drawn wiring slows the decision at ss_cold

## 1 Seen

The first complete drawing of `layout/comparator.tcl` passed DRC in both decks and LVS, but on its extracted netlist the decision_time row of `signoff/comparator.toml` read 3.27 ns at ss_cold against 3.0 ns (`signoff sim signoff/comparator.toml comp_cell --corner ss_cold`). The schematic without wire loads gives 2.45 ns in the same bench. Magic found 150 fF of wiring capacitance, with 17.5 fF on each of dp and dn, 10.3 fF on each raw node, 10.9 fF on clkb and 1.4 fF on each node of the regeneration delay line.

## 2 Cause

Groups of extracted capacitors were deleted from the netlist one at a time and the bench rerun at ss_cold. The table below lists what each group cost the slower polarity.

| Group | Wiring | Cost |
|---|---|---|
| Pair dummies tied to tail (device, not wiring) | | 90 ps |
| Delay line nodes clkd1 to clkd | 1.4 fF each | 250 ps |
| rawp, rawn | 10.3 fF each | 210 ps |
| outp, outn, of which 2.3 fF between them | 5.6 fF each | 130 ps |
| dp, dn | 17.5 fF each | 114 ps |
| clkb | 10.9 fF | 105 ps |
| sb, rb, set, rst, lp, ln | 1.5 fF each | 84 ps |

The delay line costs about 64 ps per fF on each node, because the strong tail switch waits for it. The dummies shared a diffusion with the pair's sources, so their gates had to be on tail to drop out of LVS, and their gate-to-well capacitance then loaded tail. Most of the dp and dn load was the generator's full-metal drain columns beside the source columns. An extraction of one 7.5 um two-finger unit gives 0.7 fF from each drain column side to its source, and that coupling to tail cost nothing, because tail moves with dp and dn. Their coupling to the inputs and the supplies did cost. The outp and outn tracks ran side by side across the latch band, and they swing in opposite directions.

## 3 Changes

The drawing was reworked in the following steps, each checked by extraction at ss_cold.

- The dummies stand on their own diffusion, with gate and both sides on vdd.
- Each delay stage has one gate contact, on a poly strap across the channel, and its drains are joined in metal1 beside it. The strong tail switch sits at the end of the line, where its long tail wire costs little. outn moved to a track over the N row. Together with the dummies, 3.27 ns became 3.04 ns.
- The clock row moved from the top of the cell to between the pair and the core, which took clkb from 10.4 fF to 7.3 fF (3.02 ns).
- The contacts of the input pair and the cross-coupled devices cover 35% of each finger, centred (`diffcov`), which took dp and dn to 10.3 fF and the raw nodes to 7.9 fF.
- clkb crosses the core in metal4, clear of the raw and outn tracks, which brought the two polarities, 28 ps apart before, within 10 ps of each other.
- The latch buffers and the NOR halves use the same single-contact poly straps as the delay line, which took sb, rb, set and rst to 1.2 fF each.

The committed layout gives 2.93 ns at ss_cold, 1.80 ns at tt and 1.47 ns at ff_hot (`signoff run signoff/comparator.toml`).

## 4 Caveats

The extraction (parasitics "c") does not see the diffusion resistance that the partial contacts add. By hand, from the kit's 197 ohm/sq pdiff at tt, it is about 0.12 kohm on each side of an input finger, small next to the finger's 1/gm of several kohm. The valid output has no row here: comp_decision gives 2.99 ns from clk rise to valid at ss_cold on the extracted cell, against 2.44 ns on the schematic.
