# Model: charge meters for the capacitance runs

## 1 What was seen

The first capacitance run summed the printed current of each holding source over the output points (trapezoid rule), at reltol 1e-4 in ngspice. At ss_cold it read the CDAC half's top-plate wiring as 23.7 fF where the netlist holds 30 fF, and it read the two top plates of the symmetric front end as 1973.6 and 1984.9 fF. The same run at reltol 1e-5 gave 30.0 fF and 1982.3 and 1981.4 fF, at twice the CPU time.

## 2 Cause

Every PWL corner is a breakpoint, where ngspice restarts its integration with a first-order step. The charge that the simulator moves in such a step is not the trapezoid of the currents it prints at the two ends, and the difference grows with the current step at the corner, which is largest on the holding source.

## 3 Change

Each holding source's current is mirrored by a current-controlled source into a 1 pF capacitor, whose voltage then reads the delivered charge in pC. The meter is integrated with the circuit's own steps and method, so its charge follows the top plate's charge across every breakpoint. It sits in the measurement only, beside the holding source, and nothing of the IP passes through it. A 100 Gohm resistor gives the meter node its operating point and discharges it by under 0.01 fC in a slot.

With the meters the run at reltol 1e-4 gives 29.97 fF for the wiring, 1982.2 and 1982.3 fF for the two top plates, and 56.7 fF for the comparator in reset both as a remainder and as a comparator instance on its own.

## 4 Bottom-plate settling

The CDAC drivers return a bottom plate to its reference slowly at ss_cold. The b2 group still sat 0.9 mV off vrefn 5 ns after its step, a time constant of about 1.2 ns. Read at the end of 5 ns slots, the groups' capacitances were off by up to 0.5 % (b1). The unit run therefore saves every bottom plate and solves all groups at once from dQ = -sum(C_k dV_k), which holds at every point while the top plate is held. The groups then agree within 0.001 % between 2, 3, 5 and 8 ns slots at ss_cold, and the slot is 3 ns.
