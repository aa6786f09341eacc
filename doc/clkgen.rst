.. ==============================================================================
.. clkgen.rst -- self-timed clock generator timing per corner
.. ==============================================================================

Self-timed clock generator
==========================

The clock generator raises clk one DAC wait after dacgo toggles (or after
samp_d falls, for the first bit) and lowers it when the comparator's valid
rises or the timeout line fires, whichever comes first. The timeout line is
armed by clk and cleared within one stage when clk falls, and its length is
set by the static code on dly2..dly0. rdy rises once clk is low and valid has
fallen again, and falls when clk rises, so every evaluation gives exactly one
rdy edge.

1 Timeout per code
------------------

The table below gives the timeout (clk high time in a cycle that never
decides) for every code, from ``signoff sim signoff/ocoslice.toml clkgen``
at each corner. Every code gave 8 clk and 8 rdy edges at every corner. The
slice runs at code 4, the shortest code whose timeout stays clear of the
longest ordinary decision at ff_hot, so codes 4 to 7 are legal.

====== ============ ======== ============
Code   ss_cold (ns) tt (ns)  ff_hot (ns)
====== ============ ======== ============
0      1.57         1.03     0.81
1      2.04         1.35     1.10
2      2.45         1.63     1.36
3      2.87         1.94     1.64
4      3.38         2.30     1.99
5      3.78         2.61     2.25
6      4.17         2.89     2.51
7      4.56         3.19     2.77
====== ============ ======== ============

The longest ordinary decisions in the slice, clk rise to clk fall over the
twelve DC inputs (``signoff run signoff/ocoslice.toml`` in ``.ci/run``), were
2.67 ns at ss_cold, 1.89 ns at tt and 1.74 ns at ff_hot.

2 Waits
-------

The table below gives the waits of the same runs, with kit flip-flops
standing in for the SAR logic and a delayed copy of clk for valid.

============================== ======= ===== ======
Figure                         ss_cold tt    ff_hot
============================== ======= ===== ======
Start wait, samp_d to clk (ns) 3.88    2.46  1.91
DAC wait, dacgo to clk (ns)    3.69    2.32  1.79
valid to rdy (ns)              0.93    0.63  0.50
============================== ======= ===== ======

The DAC wait is sized at ff_hot, where it is shortest against the CDAC's time
constant, and leaves at most 0.21 LSB of the MSB step at the next clk rise at
every corner. The comparator at 1 LSB and 0.64 V common mode decides in
1.69 ns at ss_cold, 1.15 ns at tt and 1.22 ns at ff_hot, and resets in
0.22 to 0.25 ns (``signoff sim signoff/ocoslice.toml comp_decision``).

3 Layout
--------

The cell is drawn by ``layout/clkgen.tcl`` from the kit's device generators.
An NMOS row and a PMOS row face a metal2 routing channel, each behind its own
tap strip, and the six MIM capacitors hang below the NMOS row from a metal3
rail on vss. The cell measures 82.1 um by 30.9 um. The picture is written by
``make plots``.

.. image:: layout_clkgen.png

The table below compares the extracted cell with the schematic in the clkgen
testbench at code 4 (``signoff sim signoff/ocoslice.toml clkgen``, with and
without ``--schematic``). Magic finds 283 fF of wiring capacitance, and both
delay lines slow down with it. The timeout grows by 0.9 to 2.3 ns at every
code and corner, and every code still gives 8 clk and 8 rdy edges.

=================================== ======= ======= ======= ======= ======= =======
Figure                              ss_cold         tt              ff_hot
----------------------------------- --------------- --------------- ---------------
\                                   schem.  layout  schem.  layout  schem.  layout
=================================== ======= ======= ======= ======= ======= =======
Start wait, samp_d to clk (ns)      3.72    5.73    2.36    3.66    1.85    2.83
DAC wait, dacgo to clk (ns)         3.64    5.84    2.27    3.63    1.75    2.75
Timeout at code 4 (ns)              3.33    5.36    2.28    3.60    1.96    3.00
valid to rdy (ns)                   0.86    1.81    0.59    1.09    0.47    0.80
Bit cycle (ns)                      5.69    9.12    3.59    5.59    2.79    4.23
First conversion, to done (ns)      49.1    77.8    31.2    48.6    24.7    37.4
=================================== ======= ======= ======= ======= ======= =======

The bit cycle row of ``signoff run signoff/clkgen.toml`` reads 9.62 ns at
ss_cold, 5.92 ns at tt and 4.49 ns at ff_hot against 8.75 ns, so it is
missed at ss_cold. That configuration also extracts the kit cells that stand
in for the logic and the comparator, which adds about 0.3 to 0.5 ns.
