# Clock generator: a DAC wait that follows the CDAC

## 1 What was seen

With the slower comparator of the offset-drift work, the slice converted in 62.9 ns at ss_cold and 68.8 ns at ss, 125 C, 1.62 V against the 70 ns row (`signoff sim`, schematics). The DAC settling left at a clk rise was only 0.002 to 0.006 LSB there, against 0.21 LSB at ff_hot, where the wait line was sized. The line was made of long-channel NMOS and MIM loads, so its delay doubled from ff_hot (1.79 ns) to ss_cold (3.69 ns), while the CDAC's time constant moves only from about 0.31 to 0.40 ns.

## 2 Cause and first tries

A wait built from transistor current tracks the slow corners of the logic, not the CDAC. The stage was changed to discharge its MIM through a kit poly resistor, which moved the wait to 1.66 ns at ff_hot and 3.30 ns at ss, 125 C: no better in spread. Two faults kept it there.

- The NOR after the RC node switched through a series PMOS, which reads the node only once it falls below the supply less a PMOS threshold, far down the RC tail at 1.62 V on ss devices. Two inverters now square the node near half the supply.
- The switch NMOS sat between the node and the resistor, so it worked as a source follower and lost a body-raised threshold. It now sits between the resistor and vss.

## 3 Result

On the redrawn, extracted cell the DAC wait is 1.81 ns at ff_hot, 2.53 to 2.60 ns at ss_cold and 2.64 to 2.70 ns at ss, 125 C (clock generator datasheet, section 1), and the slice converts in 61.6 ns at ss, 125 C, 1.62 V with the drawn comparator (crossed-corner datasheet, section 1). The remaining spread is the MIM's and the resistor's own corner (R times C grows by 1.66 from ff_hot to ss at 125 C) and the gates around the stage.
