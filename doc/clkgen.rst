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
at each locked corner and from ``make timeout-table`` at ss_hot_low (ss,
125 C, 1.62 V), the slowest crossing. Every code gave 8 clk and 8 rdy edges
at every corner. The slice runs at code 4 (section 3), so codes 4 to 7 are
legal.

====== ============ ======== ============ ===============
Code   ss_cold (ns) tt (ns)  ff_hot (ns)  ss_hot_low (ns)
====== ============ ======== ============ ===============
0      1.57         1.03     0.81         1.72
1      2.04         1.35     1.10         2.29
2      2.45         1.63     1.36         2.72
3      2.87         1.94     1.64         3.32
4      3.38         2.30     1.99         3.97
5      3.78         2.61     2.25         4.54
6      4.17         2.89     2.51         5.06
7      4.56         3.19     2.77         5.62
====== ============ ======== ============ ===============

Over the twelve DC inputs at code 4 (``make timeout-table``), the longest
ordinary decision, clk rise to clk fall, took 2.67 ns at ss_cold, 1.56 ns at
tt, 1.59 ns at ff_hot and 2.35 ns at ss_hot_low. The first decision at
vin = 0 and -0.0013 V is left out, because those inputs are chosen to make it
long. At vin = 0 it took 2.54, 1.89, 1.74 and 2.65 ns.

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

3 Timeout code choice
---------------------

The timeout only ends a decision that is still open when it fires, so the
code trades the smallest input that the comparator resolves in time against
the length of a metastable cycle. The figures of this section come from
``make timeout-table``, which runs ``signoff sim sweeps/timeout.toml`` with
the clkgen, comp_resolve and slice benches at tt, ss_cold, ff_hot and
ss_hot_low, and took 75 minutes 19 seconds on three cores. Its table is
written to ``build/timeout/table.rst``.

The comp_resolve bench drives the comparator from the clock generator at the
code under test, with the slice's wire loads. Its first cycle stores a
-200 mV decision in the SR latch, and its second cycle compares +vid at
0.64 V common mode, that of the last decision, where the PMOS pair has the
least overdrive. A decision counts as resolved when outp and outn stand at
clean levels (beyond 20 % and 80 % of vdd) on the correct side at the rdy
edge that stores them. vid is bisected geometrically between 10 uV and
200 mV in ten steps. The table below gives the smallest resolved input in
mV. Bold entries exceed 1 LSB (4.1 mV), and an entry under 0.01 means that
the 10 uV floor resolved, far below the comparator's noise.

====== ======== ======== ========= ==========
Code   tt       ss_cold  ff_hot    ss_hot_low
====== ======== ======== ========= ==========
0      **96.8** **35.4** **> 200** **9.51**
1      0.172    0.167    **5.58**  < 0.01
2      < 0.01   < 0.01   0.0172    < 0.01
3      < 0.01   < 0.01   < 0.01    < 0.01
4      < 0.01   < 0.01   < 0.01    < 0.01
5      < 0.01   < 0.01   < 0.01    < 0.01
6      < 0.01   < 0.01   < 0.01    < 0.01
7      < 0.01   < 0.01   < 0.01    < 0.01
====== ======== ======== ========= ==========

At code 0 and ff_hot even the -200 mV first cycle is not taken by the latch
in time, so the 0.81 ns timeout ends every decision there too early.

The table below gives the slice's conversion time in ns at vin = 0 and at
vin = -0.0013 V for every code. Every conversion in it is within 1 LSB of
the ideal code. These two inputs cannot show a timeout that cuts a decision,
because from the second bit on every decision repeats the one before it
(codes 127 and 128), which the SR latch keeps when it is not set again. The
comp_resolve table above covers that case.

====== ============= ============= ============= =============
Code   tt            ss_cold       ff_hot        ss_hot_low
====== ============= ============= ============= =============
0      30.3 / 31.0   49.8 / 50.2   23.4 / 23.4   56.0 / 55.6
1      35.9 / 35.9   54.3 / 54.9   25.8 / 25.7   60.6 / 60.7
2      36.8 / 37.0   55.5 / 55.3   30.4 / 30.4   61.1 / 60.9
3      37.4 / 37.0   55.7 / 55.3   31.9 / 31.7   61.1 / 60.9
4      37.4 / 37.0   55.6 / 55.3   32.0 / 31.8   61.1 / 60.9
5      37.4 / 37.0   55.7 / 55.3   32.0 / 31.8   61.1 / 60.9
6      37.4 / 37.0   55.7 / 55.3   32.0 / 31.8   61.1 / 60.9
7      37.4 / 37.0   55.7 / 55.3   32.0 / 31.8   61.1 / 60.9
====== ============= ============= ============= =============

Code 2 is the shortest code whose smallest resolved input stays under a
quarter of an LSB (1 mV) at every corner. Code 1 needs 5.58 mV at ff_hot,
and code 0 resolves nothing there. The timeout must also clear the longest
ordinary decision (section 1) by 10 %, so that no ordinary decision is cut
short at any corner. Code 2 misses that at tt, ss_cold and
ff_hot, and code 3 misses it at ss_cold (2.87 ns against 2.67 ns) and ff_hot
(1.64 ns against 1.59 ns). Code 4 clears it by 27 % at ss_cold, 47 % at tt,
25 % at ff_hot and 69 % at ss_hot_low, so the slice stays at code 4. Its
conversion time is within 0.1 ns of code 3's at every corner, because only
the metastable first decision waits for the timeout.
