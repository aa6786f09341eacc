# Benches: ngspice repeats the analysis after the control block

## 1 Seen

The first slice run at tt took 13.5 minutes, and its measures were printed twice, the second time with the power figure as failed.

## 2 Cause

In batch mode ngspice runs the last analysis of the control block once more after the block ends, and evaluates the netlist's .meas lines again on that run. A .meas with param= then fails on its second evaluation. The run also used a 5 ps step ceiling.

## 3 Fix

Every bench ends its control block with quit, measures power with meas commands inside the block, and the slice run uses a 50 ps step ceiling with the edges left to the truncation-error control. The same run at tt now takes about 80 seconds.
