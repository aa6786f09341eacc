# clkgen: drawn wiring slows both delay lines

## 1 Seen

Simulated from its extracted layout (`signoff run signoff/clkgen.toml`), the clock generator's bit cycle at code 4 is 9.62 ns at ss_cold against the 8.75 ns row, where the schematic gives 5.69 ns. The clk high time of a cycle that times out grew from 3.33 to 5.37 ns and the DAC wait from 3.64 to 5.85 ns. The first conversion of the bench ended 81.7 ns after the sampling edge, against 49.1 ns on the schematic.

## 2 Cause

The schematic carried 20 fF of estimated wire load on six nets and none on the nodes of the two delay lines. Magic finds 283 fF of wiring capacitance in the drawn cell. The delay-line nodes carry between 6 and 13 fF each (gob 11.9 fF beside its 29 fF MIM, to3b 8.3 fF beside 10.6 fF, to1b 13.3 fF, waitb 13.1 fF), and clk and clkb about 16 fF each. Part of the MIM nets' load is the fringe from each top plate to its own bottom plate, which the kit's area-only MIM model leaves out and Magic extracts (4.4 fF for the 6.6 um capacitor alone).

The delay-line nodes and the rest of the cell share the loss about equally. An earlier drawing gave 10.11 ns at ss_cold. With its extracted capacitance kept only on the eleven delay-line nets (gob, go, waitb, go_d, to1b, load0 to load2, to2, to3b and timeout), the bit cycle was 7.99 ns, and with it kept only on the other nets it was 8.06 ns. With every wiring capacitor of a still earlier drawing halved, it was 8.49 ns.

## 3 Changes

The first drawing gave each transistor its own guard ring and stacked channel tracks 0.46 um apart. It gave 7.10 ns at tt. The drawing was then reworked in the following steps, each checked by extraction.

- The guard rings were replaced by one tap strip along each row, which shortened the rows by about a third.
- Each transistor is turned so that a net shared with its neighbor faces it, and the two diffusions are joined in metal1 beside the row. Series nodes then need no channel track.
- The diffusion stubs were moved away from the gate stub, and the signal stubs cross the channel in local interconnect, which couples less to the metal2 tracks.
- The function groups were reordered to shorten the long nets (go_d, samp_d, rdy).

The committed layout gives 5.92 ns at tt, 9.62 ns at ss_cold and 4.49 ns at ff_hot. The track pitch was tried at 0.48, 0.6 and 0.9 um, and 0.6 um gave the least capacitance.

## 4 Fix

The cell was redrawn in four rows of local gates (`layout/clkgen.tcl`). Each gate has its NMOS and PMOS strips facing a band of metal1 tracks, with the gate poly running straight across the band, and each row carries only the nets of its own gates. Eleven metal2 risers join the rows, and the MIMs sit below the timeout row and beside the DAC wait row. Magic now finds 151 fF of wiring capacitance against 283 fF, most of it on the supplies (`signoff run signoff/clkgen.toml`, figure clkgen.wiring_fF). The delay-line nodes carry 3 to 10 fF (waitb 10 fF with the MIM fringe, to1b 4.6 fF, gob 4.2 fF, to3b 3.4 fF), and clk and clkb 7.5 and 5.3 fF.

The delay lines were then sized against the extracted netlist (`build/extracted/clkgen.spice` from `signoff extract signoff/clkgen.toml clkgen`). The gates around the DAC wait were widened, the third timeout stage lost its long NMOS and most of its MIM, and the ready path was widened for the 0.9 ns target. The DAC wait itself changed as described in the self-timed clock generator datasheet. The bit cycle row is met at 5.69 ns at ss_cold, and its line in `signoff/pending` was removed.
