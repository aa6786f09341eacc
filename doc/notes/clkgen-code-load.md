# clkgen: non-monotonic timeout code at ss_cold

## 1 Seen

The first code sweep of the timeout line at ss_cold gave a timeout at code 4 (2.30 ns) shorter than at code 3 (2.42 ns). The one-, two- and four-unit loads added 0.40, 0.60 and 0.84 ns, against 1 : 2 : 4 by capacitance.

## 2 Cause

Each code unit is a MIM capacitor switched onto the first stage of the line by a transmission gate. The stage output falls slowly from vdd, and the next stage switches near mid-rail. At ss, -40 C and 1.62 V, plain-Vt devices barely conduct there (the NMOS has its source near 0.8 V, the PMOS about 0.8 V of gate drive against a threshold of the same size). The gate resistance rises steeply just where the delay is decided, so the larger units were cut off from the node before it reached the switching level.

## 3 Fix

The switches are now nfet_01v8_lvt (l = 0.15 um) and pfet_01v8_lvt (l = 0.35 um), with the four-unit switch twice as wide. The unit capacitors were then resized from the ss_cold sweep (2.2, 3.5 and 5.2 um squares). The sweep is now monotonic, from 1.57 ns at code 0 to 4.56 ns at code 7, with steps between 0.39 and 0.50 ns.
