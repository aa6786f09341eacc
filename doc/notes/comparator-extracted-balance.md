# comp_decision: the extracted comparator decides at its balanced point

## 1 Seen

With the comparator's layout key in `signoff/ocoslice.toml`, `signoff sim signoff/ocoslice.toml comp_decision --corner ss_cold` gave vmeta_v = 0 V, vmeta_n_v = 1.62 V and valid_op_v = 1.62 V. The schematic gives 0.848 V on both raw nodes and valid low. The same happened at tt.

## 2 Cause

The metastable level is taken from the operating point of a copy held in evaluation with both inputs equal, which is an unstable equilibrium. The schematic's two halves are evaluated identically, so the operating point search stays on the balanced solution. The extracted netlist lists the devices of the two halves in a different order, and the search, which starts from zero and ramps the sources, ended in one of the two decided states.

## 3 Change

The bench sets `.nodeset` at half the supply on the evaluating copy's rawp and rawn, so that the search starts next to the balanced solution. The extracted cell then gives 0.863 V at ss_cold with valid low, and the schematic still gives 0.848 V.
