# Slice: dacgo taken from the control nets

## 1 Seen

dacgo was a flip-flop of its own, toggled on every rdy edge, while each DAC control passed an a21oi loaded by about 60 fF of MSB driver gate. From the hd Liberty the strobe came 0.2 to 0.6 ns ahead of the controls, and clkgen starts the DAC wait on dacgo. At ff_hot the CDAC settling left at a clk rise reached 0.22 LSB (clean-clone CI run at commit 84983af), most of the 0.25 LSB target. No timing constraint can forbid that while the strobe is a bare flop output and the controls are loaded gates.

## 2 Change

dacgo is now a function of the control nets (module dac_strobe in rtl/sar_logic.sv). After the sampling edge a group is raised when one of its two controls is low, and the groups are raised from 6 down to 0, one a decision. The raised groups therefore form a thermometer, and dacgo = r6 r5' + r4 r3' + r2 r1' + r0 (r for raised) changes through exactly one term at each decision, after the control that moved. The eighth decision lowers no control and makes no strobe edge, which clkgen does not need because done stops it.

Yosys would fold the strobe back onto the flops, so the module is read with read_slang's --keep-hierarchy, mapped on its own, and flattened after mapping.

## 3 A pulse at the sampling edge

The first form took a group as raised when its two controls differed (r = ctlp xor ctln), which is low in reset and after the sampling edge. On transistors it pulsed at the sampling edge: every control rises there, but each ctlp a21oi pulls up through one PMOS of its A pair while the ctln gate pulls up through two, so ctlp6 rose 0.27 ns (tt) to 0.55 ns (ss_cold) after ctln6 and dacgo reached 70 to 80 % of the supply before any decision, nine strobe edges in place of seven (`signoff sim signoff/ocoslice.toml strobe_edges --corner C`, SAR logic datasheet, section 6). In the slice at ss_cold this went with 0.10 LSB of settling left at the first clk rise, against 0.006 LSB before the change.

The strobe is now held low by the first decided flag (armed), which is low through reset and the sampling edge and rises at the first rdy, ahead of the first control that it moves. With the flag in place a group needs no exclusive OR, so r = not (ctlp and ctln). The strobe maps to four nand2, three a21oi and an o41a. The same bench then gave a strobe pulse under 1.1 mV and seven edges at tt, ss_cold and ff_hot.

## 4 Cost

The strobe now follows the slowest path through the controls and three more gates. Runs of the slice on the extracted core (`signoff sim signoff/ocoslice.toml slice --corner C --at vin=...`, and signoff/crossings.toml for ss_hot_low), before the change, with the first form and with the present one:

| Corner | Input (V) | t_conv before (ns) | first form | present | Settling left, worst (LSB), before | first form | present |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.0091 | 60.7 | 65.9 | 65.3 | 0.011 | 0.100 | 0.031 |
| ss_hot_low | 0.495 | 63.3 | 68.3 | 67.9 | | 0.018 | 0.006 |
| ff_hot | 0.495 | 40.1 | 42.6 | 42.6 | 0.054 | 0.011 | 0.009 |

The figures before are from the clean-clone CI run at commit 84983af, and the ff_hot figures of the present form from `signoff run signoff/ocoslice.toml` at commit a25a42f. Each bit takes 0.6 to 0.7 ns longer at the slow corners, which leaves about 2 ns of the 70 ns at ss, 125 C, 1.62 V. rdy to dacgo on transistors is at most 1.42 ns at ss_cold and 1.34 ns at ss_hot_low (slice figure rdy_dacgo_max_ns), inside the 1.75 ns budget. The DAC wait was not shortened, although the settling now has margin at every corner, because that would redraw clkgen.
