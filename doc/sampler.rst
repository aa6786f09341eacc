.. ==============================================================================
.. sampler.rst -- sampler gate resistance at the slow corner
.. ==============================================================================

Sampler gate resistance
=======================

Each side of the sampler is one transmission gate of nfet_01v8_lvt (16/0.15 um)
and pfet_01v8_lvt (60/0.35 um), the PMOS in its own n-well tied to the input.
The table below gives the on-resistance of one gate against the input level at
ss, -40 C, 1.62 V, from ``signoff sim signoff/ocoslice.toml sampler_rv
--corner ss_cold``. Below about 0.8 V the NMOS carries the gate, above it the
PMOS.

======== =========
Input V  R (ohm)
======== =========
0.4      65
0.5      80
0.6      106
0.7      156
0.8      254
0.9      251
1.0      184
1.1      142
1.2      116
1.3      99
1.4      87
======== =========

Over the 0.65 to 1.15 V swing of a full-scale input the resistance runs from
126 to 277 ohm (251 ohm at mid-scale). With the 2.04 pF that the top plate
presents at this corner, f x tau is 0.31 ns against the 0.36 ns that the
tracking-distortion budget allows, and the settling error at the end of the
12.5 ns pulse is 0.009 LSB (``sampler`` bench, same corner).
