# Comparator offset set by the cross-coupled PMOS

## 1 What was seen

The first schematic had a strong tail switch (pfet_01v8, 8/0.15) and plain-Vt cross-coupled PMOS of 4/0.15. Its 30-seed offset at tt was 9.97 mV sigma at 0.3 V common mode and 4.07 mV at 0.65 V (`signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 30`). The input pair alone accounts for about 3.0 mV.

## 2 Cause

A 10 mV threshold step in series with one cross-coupled PMOS gate moved the input offset by 9.6 mV at 0.3 V and by 3.2 mV at 0.65 V (tt, nominal devices, binary search). The NMOS pair moved it by less than 0.2 mV. At low common mode the pair runs far into strong inversion behind the strong tail, so its gm/I is low. Its drains must also rise above the plain PMOS threshold before the latch takes over, and at 0.3 V that leaves the pair in triode (its drain limit is the gate voltage plus |Vth|). The integration gain ahead of the PMOS is therefore small and depends on common mode.

## 3 Change

The tail switch was cut to 3/0.15 so that it limits the pair's current, and the cross-coupled PMOS became pfet_01v8_lvt 8/0.35, which turn on while the pair is still saturated. Their sensitivity fell to 0.32 (0.3 V) and 0.14 (0.65 V) of their threshold step at tt. The decision at 1 LSB and 0.64 V at ss_cold is 1.69 ns against 2.0 ns, which bounds how far the current can be cut.

The following table lists the result of the same 30-seed run after the change.

| Figure | 0.3 V | 0.65 V |
|---|---|---|
| Offset sigma, 30 seeds (mV) | 3.79 | 2.81 |
| Offset drift 0.3 V to 0.65 V, same seeds (mV sigma) | 1.36 | |

## 4 Still open

The row (4 mV) is met, but the 3.2 mV design target is missed at 0.3 V and the drift is 1.36 mV sigma against 0.5 mV, so the common-mode dependence of the latch's share remains the limit. A larger pair does not help the drift, because the kit models only threshold mismatch and the pair's share does not move with common mode. Options still to try are a longer integration (a larger drain capacitance or a weaker tail with the decision-time margin that remains) and lvt PMOS of larger area.

The drift was taken further in the design note on comparator offset drift, which replaced the tail switch and these PMOS sizes.
