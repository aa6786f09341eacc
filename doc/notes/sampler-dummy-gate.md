# Sampler dummy gate

## Seen

The always-off dummy PMOS on each top plate first had its gate tied to its own source and well, the opposite input. In the sampler testbench the full-scale first sample (vinp - vinn = 0.5 V) was held 22% low at tt and 50% low at ff_hot (gain_error_pct -21.8 and -49.8). The held plates drifted by 1.4 mV at tt and by 496 mV at ff_hot within 55 ns of hold (hold_droop_mv). The mid-scale figure settle_error_lsb did not change, because both inputs are equal at mid-scale.

## Cause

The dummy on topp has its source and gate on vinn. While topp tracks an input more than one threshold above vinn, topp acts as the source and the device conducts from topp into vinn, which loads the gate with a path between the inputs. In hold the gate sits at the source potential, and the lvt device at 125 C leaks microamperes into the held plate.

## Fix

The dummy gates are tied to vdd. The dummy is then off at every plate and input level, and it still matches the main PMOS in hold, whose gate (ckb) is at vdd. The drain junction to the opposite input's well is unchanged, so the junction coupling still reaches both plates as common mode. With this connection the same testbench gives gain_error_pct 5.3 (tt) and 6.5 (ff_hot), and hold_droop_mv 0.34 and 0.42.
