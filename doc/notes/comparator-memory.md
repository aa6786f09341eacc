# Comparator: memory of the previous decision

## 1 Seen

On the cell of commit 7a1fb0e, the slice at ff_hot on transistors converted 31 DC inputs 0.1 LSB apart from 4.0 to 7.0 LSB above mid-scale (`signoff sim signoff/ocoslice.toml code_width --corner ff_hot`, LSB 4.03 mV from the run's input-referred full scale). Code 133 (1000 0101) took 17 of them, a width of 1.7 LSB and a DNL of +0.7 LSB against the specification's 0.5 LSB.

The comparator bench was made to force a decision of 0 or of 1 with a 50 mV preset ahead of each measured one, and to bisect the threshold after each (`signoff sim signoff/ocoslice.toml comp_offset` on the same cell). The threshold after a 1 stood above the one after a 0. Half the move, the memory, was 1.23 and 0.86 mV at 0.3 and 0.65 V common mode at tt, 0.70 and 0.50 mV at ss_cold and 2.31 and 1.39 mV at ff_hot, and 1.19 to 1.26 and 0.83 to 0.89 mV over 30 mismatch seeds at tt. Code 133 is entered by a d0 decided after a 0 and left by a d1 decided after a 1, so it widens by about twice the memory at the d0 common mode (2 x 1.39 mV at ff_hot, 0.69 LSB).

A deck of the same scheme gave 0.04 mV at tt and 0.08 mV at ff_hot on the comparator's schematic, and 1.22 mV at tt on the extracted cell, so the layout carried most of it.

## 2 Cause

The latch clear flips the SR latch at the start of each evaluation that follows a decision of 1: outp falls and outn rises while the pair integrates and the raw nodes float. Two paths brought that edge onto the raw nodes.

- The latch outputs crossed the regeneration core on metal3 tracks, outp over the P row, nearer rawp's cross-coupling track, and outn over the N row, nearer rawn's. Extracted, outp coupled 0.44 fF to rawp and 0.31 fF to rawn, outn 0.29 fF to rawn and 0.18 fF to rawp. With those couplings taken out of the extracted netlist, the memory at tt and 0.3 V fell from 1.22 to 0.05 mV.
- The clear's second switch was gated by sb, one inverter from rawp. As the clear pulls outp down, its middle node bumps and kicks sb through the switch's gate, and sb kicks rawp through the first latch buffer. With that gate driven from a copy of sb in the schematic, the 0.08 mV at ff_hot fell to zero.

## 3 Fix

- Schematic: the clear's second switch is gated by clrg, an inverter on set (xcgp, xcgn, 0.42 um each), three stages from rawp. set is low until rawp has tripped the first buffer, so the clear acts and releases as before.
- Layout: the SR latch, the clear and the inverter all sit on the p side of the latch band, beyond the buffers, which the band and the left rails were extended for (the cell is 25.1 by 37.9 um). outp and outn never leave that corner. Only rst crosses the cell, on a metal3 track under the band, and rst moves only after a decision is made. The couplings of outp and outn to the raw nodes fell to 9 aF or less.
- Benches: comp_offset measures the threshold after a forced 0 and after a forced 1 in every search step, and gives the offset as their mean and the memory as half their difference. The model's threshold deck does the same, and its regeneration deck measures each decision after a forced 0 about the threshold after a 0. The model takes the memory at both common modes and moves each decision's threshold by it according to the decision before.

## 4 Results

The memory is -0.06, -0.03 and -0.09 mV at 0.3 V and -0.06, 0.00 and -0.06 mV at 0.65 V at tt, ss_cold and ff_hot on the extracted cell, and -0.09 to 0.00 mV over 300 seeds at tt, within the project's 0.2 mV row (clean-clone CI run at commit c29b240 and `make offset-300`; the bench reads in steps of 0.029 mV). Code 133 takes 10 of the 31 inputs at ff_hot, a DNL of 0.0 LSB, and every linearity instance passes at the three corners. The 1 LSB decision at ss_cold takes 2.88 ns (2.94 ns before), because sb no longer carries the clear's gate. The threshold after a 0 of the nominal cell moved from -0.56 to -0.79 mV at tt and 0.3 V, and a run of the extracted netlist without rst's couplings put 0.18 mV of that on rst's crossing, which couples 0.24 fF to rawn and 0.14 fF to rawp.

## 5 Failures on the way

- The first layout kept the NOR halves mirrored and took the outputs across the cell below the valid detector, on metal4 risers 11 um long, with the inverter in the cell's empty upper left corner. The memory fell to -0.29 mV at ff_hot and 0.3 V, but the decision at ss_cold took 3.05 ns against the 3.0 ns row: outp carried 3.9 fF more wire, outn 2.8 fF and set, on its riser to the inverter, 2.0 fF.
- The model's threshold deck, with a preset ahead of each run, stepped by secants from the last threshold found. At ff_hot, 7 of 200 instances in the CI run of commit a1305fe had thresholds 5 to 6 mV from the other common mode's, and the secant overshot until no two runs lay within 1.5 mV of the threshold. A secant step that leaves the bracket of the runs made so far now halves it, and secant and narrow steps repeat until the last two runs straddle the threshold; all 300 instances pass at commit c29b240.
- The model's regeneration deck centred its small inputs on the mean threshold but decided from the operating point, whose threshold lies nearer the one after a 1; at tt its -50 uV input decided the wrong way. It now decides after a forced 0 about the threshold after a 0.

## 6 Left open

At its first search step that times out, the timeout bench now lands on a decision of 1 in which both latch inputs had tripped. After the clk fall rawn drops below the buffer's trip first, and the latch raises outp, which crosses half the supply 0.44 ns after the clk fall and 0.015 ns after rdy: outp stands at 0.86 V at rdy at tt. Before the mend that step was a decision of 0, which the clear's state already held. The race is case 32 of the design review, and the comparator cannot close it, because the latch completes in the reset phase. The row timeout_latch_settled stands on `signoff/pending`.
