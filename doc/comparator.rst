.. ==============================================================================
.. comparator.rst -- drawn comparator and its extracted figures
.. ==============================================================================

StrongArm comparator
====================

The comparator is a PMOS-input StrongArm whose second tail switch joins after
a four-stage delay line, followed by an SR latch behind two inverters on each
raw node and a valid detector made of two threshold inverters and an XOR
(``circuits/comparator.spice``). Two NMOS switches hold the tail at ground in
reset, so that the pair is off and each input's charge depends on its own top
plate alone; with a floating tail the drawn cell cut the slice's DAC steps
short by about 1.4 % at ff_hot (design note on the drawn comparator in the slice).
Two more NMOS in series (xclra on clk, xclrb on clrg) hold outp low while
clk is high and rawp has not risen, so that every evaluation starts from the
0 state of the SR latch. A timeout that trips neither latch input then
stores 0, as one that trips both does (design note on the comparator's latch
clear). clrg comes from an inverter on set (xcgp, xcgn), three stages from
rawp, so that the clear's flip after a decision of 1 does not reach the raw
nodes through a latch buffer (design note on the comparator's memory of the
previous decision). The first latch buffers are P 0.5 um and N 1.15 um,
which puts their trip lower than the valid detector's by a wide margin. The
cell is drawn by ``layout/comparator.tcl`` from the kit's device generators
and measures 25.1 um by 37.9 um (948 um2, ``signoff run
signoff/comparator.toml``).

1 Layout
--------

From the bottom, the cell holds the valid detector, the latch band with the
regeneration core at its centre, the clock row and the two rows of the input
pair. In every row the P devices face the N devices across a gate channel, and
the supply taps run along the outer sides. The cell is mirrored about its
vertical axis wherever the two halves of the comparator meet, with the p-side
nets on the left: the cross-coupled PMOS and NMOS pairs, the raw resets, the
latch buffers and the threshold inverters. dp and dn reach the core on
mirrored metal3 links, and rawp and rawn cross the core on metal3 tracks of
equal length.

The SR latch is not mirrored. Its two NOR halves, the clear and the clear's
gate inverter sit together in the left part of the latch band, beyond the
p-side buffers, with the clear above them, so that outp and outn, which flip
as an evaluation after a decision of 1 starts, stay at least 5 um from every
raw and d node. rst reaches the latch from the n-side buffers on a metal3
track under the band; it moves only once a decision is made. Extracted,
outp and outn couple at most 9 aF to either raw node, against 0.18 to 0.44
fF when they crossed the core.

Each row of the input pair holds four two-finger units of 7.5 um fingers,
xinn and xinp alternating, in the opposite order in the lower row, so that
both devices have their centroid at the cell centre and the mirror image
exchanges them. A dummy finger on its own diffusion, tied to vdd, ends each
row. The contacts of the pair and of the cross-coupled devices cover the
middle 35% of each finger. In the clock row the two tail pins abut the dp and
dn resets on shared ground columns, and reach the tail rail on metal3 links
on either side of the clkb via. The delay line, the latch buffers and the NOR
halves have a single gate contact each, on a poly strap across the channel.
The reasons are given in the design note on the comparator's drawn wiring.
The picture is written by ``make plots``.

.. image:: layout_comparator.png

The table below lists the nets labelled in the cell. The internal nets are
labelled so that benches can probe them in the extracted netlist.

========== ======== ==================================================
Net        Layer    Where
========== ======== ==================================================
inp, inn   metal2   buses in the channel between the pair rows
clk        metal2   left end of the clock row
outp       metal3   track over the SR latch's P row, left of the buffers
outn       metal3   track under the SR latch's N row, left of the buffers
valid      metal2   XOR in the valid detector
vdd, vss   metal2   rails at both edges of the cell
rawp, rawn metal2   drain loops of the cross-coupled pairs
dp, dn     metal3   links from the pair rows to the core
========== ======== ==================================================

2 Decision time
---------------

The cell's row is the decision at 1 LSB (4.1 mV) and 0.64 V common mode,
each polarity from the opposite latch state, with the inputs through 1 kohm
and the CDAC's MIM, the clock from a kit inverter and 25 fF on each output
(``benches/comp_cell.sp``). The figure is the slower polarity from clk rise
to the correct output crossing half the supply. A wrong or missing decision
reads as the 4 ns evaluation window. The limit is 3.0 ns, the clock
generator's timeout budget. The table below gives the figure from ``signoff
run signoff/comparator.toml`` on the extracted cell, and from ``signoff sim
signoff/comparator.toml comp_cell --schematic`` on the schematic.

================ ======= ======= =======
Netlist          ss_cold tt      ff_hot
================ ======= ======= =======
Extracted (ns)   2.88    1.72    1.32
Schematic (ns)   2.45    1.48    1.15
================ ======= ======= =======

With the clear's gate on sb and the latch mirrored across the band, the
extracted cell took 2.94, 1.78 and 1.37 ns; sb then carried the clear's
gate. With the clear the outn polarity is already at its level when the
decision comes, so the slower polarity is outp's.

The planted fault ``tests/faults/comparator_latch_load.patch`` draws a metal2
plate on rawp alone, reached by a metal4 stub. It turns the 1 LSB decision at every corner, so the row
reads 4 ns.

3 Extracted against schematic
-----------------------------

The table below compares the slice's comparator bench on the two netlists
(``signoff sim signoff/ocoslice.toml comp_decision --corner C``, with and
without ``--schematic``, at commit c29b240). The decision time runs from clk rise to valid rise
after a reset from the balanced state. The detector threshold comes from a
replica in the bench and does not depend on the layout.

=============================== ======= ======= ======= ======= ======= =======
Figure                          ss_cold         tt              ff_hot
------------------------------- --------------- --------------- ---------------
\                               schem.  layout  schem.  layout  schem.  layout
=============================== ======= ======= ======= ======= ======= =======
Decision time to valid (ns)     2.33    2.83    1.53    1.85    1.47    1.73
Metastable level (V)            0.853   0.868   0.944   0.953   1.041   1.041
Detector threshold (V)          0.946   0.946   1.171   1.171   1.414   1.414
Input capacitance, reset (fF)   51.7    58.5    47.0    53.7    42.9    49.7
Reset time (ns)                 0.31    0.36    0.34    0.38    0.38    0.41
=============================== ======= ======= ======= ======= ======= =======

The detector threshold stays above the metastable level at every corner, by
78 mV at ss_cold. The input buses and the pair's gate contacts add about
6.8 fF to each input in reset. At ss_cold valid rises 2.83 ns after clk,
0.55 ns before the 3.38 ns timeout that the clock generator's schematic gives
at code 4 (self-timed clock generator datasheet). Before the tail pins the extracted cell's
valid rose 2.99 ns after clk at ss_cold.

4 Offset, memory and drift
--------------------------

The slice's offset bench bisects the drawn cell's threshold at the d7 and
d0 common modes, 0.3 V and 0.65 V, after a forced 0 and after a forced 1 in
every step: a 50 mV preset decision, a 3 ns reset as in the slice, then the
measured decision, with the inputs through 100 ohm to the CDAC's MIM
(``benches/comp_offset.sp``). The offset is the mean of the two thresholds,
the memory half their difference, positive when a decision of 1 raises the
next threshold, and the drift the offset at 0.65 V less the one at 0.3 V.
The table below gives the nominal cell at every corner and the kit's
mismatch models at tt, from the clean-clone CI run at commit c29b240, and
the 300 seeds of ``make offset-300`` at the same commit.

================================= ============== ============== ==============
Figure                            tt             ss_cold        ff_hot
================================= ============== ============== ==============
Offset, nominal, 0.3 / 0.65 V     -0.85 / -0.91  -0.53 / -0.50  -1.64 / -1.38
(mV)
Memory, nominal, 0.3 / 0.65 V     -0.06 / -0.06  -0.03 / 0.00   -0.09 / -0.06
(mV)
Offset sigma, 30 seeds, 0.3 /     2.62 / 2.39    -              -
0.65 V (mV)
Drift sigma, 30 seeds (mV)        0.588          -              -
Memory, 30 seeds (mV)             -0.06 to 0.00  -              -
Offset sigma, 300 seeds, 0.3 /    2.65 / 2.46    -              -
0.65 V (mV)
Drift sigma, 300 seeds (mV)       0.568          -              -
Memory, 300 seeds (mV)            -0.09 to 0.00  -              -
Undecided search steps            0              0              0
================================= ============== ============== ==============

The memory reads in steps of 0.029 mV, half the bisection's last bracket,
and stays within the project's 0.2 mV row (design note on the comparator's
memory of the previous decision). On the cell of commit 7a1fb0e, with the
latch drawn across the core and the clear gated by sb, the same bench
(``signoff sim signoff/ocoslice.toml comp_offset``) read a memory of 1.23 /
0.88, 0.70 / 0.50 and 2.31 / 1.38 mV, and a nominal offset of +0.67 / +0.21
mV at tt, a mean that the memory pulled up. The threshold after a 0, which
no flip disturbs, moved from -0.56 to -0.79 mV at tt and 0.3 V. A run of the
extracted netlist without rst's couplings to the raw nodes put 0.18 mV of
that on rst's crossing under the band. A mismatch run's sigma depends on
device sizes only, and the sigmas there were 2.92 / 2.55 mV: the added
devices and the extracted netlist's new order give each seed other draws.

The offsets hold the 3.2 mV design target and the specification's 4 mV. The
drift misses its 0.4 mV target: the tail, held at ground in reset, reaches
the pair's turn-on level later at 0.65 V than at 0.3 V (design note on
comparator offset drift). The row stays on ``signoff/pending``.

The drift is larger at ff_hot. The same bench under mismatch there gives a
drift sigma of 1.18 mV between 0.3 and 0.65 V and 0.88 mV between the
model's d7 and d0 common modes, 0.352 and 0.624 V (30 seeds, ``signoff sim
signoff/ocoslice.toml comp_offset --corner ff_hot --samples 30``, with
``--at vcm7=0.352 --at vcm0=0.624`` for the second). The model's threshold
runs of the linearity instances read 0.417, 0.234 and 0.817 mV at tt,
ss_cold and ff_hot over 100 seeds, and 0.84 mV over 299 seeds at ff_hot.
At ff_hot a 10 mV threshold step on one cross-coupled PMOS moves the offset
by 3.43 mV at 0.3 V and 1.49 mV at 0.65 V (schematic), so their threshold
mismatch sets the drift, and linearity fails there (slice datasheet, section
8; design note on the comparator's offset drift at the fast corner).
