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

## 4 Still open

By the trend of these runs, the row needs about half of the wiring capacitance that is drawn now, which a single NMOS row, a single PMOS row and one channel between them do not reach. The other way is to size the delay lines against the extracted load (the MIMs of gob, waitb and to3b and the code load, or their pull-down devices). That changes device sizes, so it is a design change and was not made here. The row stands in `signoff/pending` until then. The slice pays the longer cycle at every bit. With the extracted cell, `signoff sim signoff/ocoslice.toml slice --corner ss_cold --at vin=0.0` gave a conversion time of 78.4 ns against the specification's 70 ns, where the schematic run had given 56.1 ns at worst.
