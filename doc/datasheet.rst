.. ==============================================================================
.. datasheet.rst -- Ocoslice 8-bit 10 MS/s SAR ADC slice
.. ==============================================================================

Ocoslice, 8-bit 10 MS/s SAR ADC slice
=====================================

Ocoslice is one 8-bit, 10 MS/s slice of an eight-way time-interleaved SAR ADC
for a SKY130 wireline receiver. It samples a 1.0 Vpp differential input on
the top plates of a binary CDAC with lvt transmission gates, steps every
bottom plate from vrefp to vrefn at the sampling edge, and resolves eight
bits with a PMOS-input StrongArm comparator. The comparator is clocked by a
self-timed clock whose evaluation pulse ends when the comparator decides, or
at the latest when a delay line set by a static 3-bit code on pins times it
out. The SAR logic is SystemVerilog synthesized to sky130_fd_sc_hd cells,
whose netlist runs at transistor level inside the loop. This is one slice
without digital calibration. The eight-phase clock divider, the output
retimer and a foreground radix calibration are later work.

1 Block diagram
---------------

The slice is the subcircuit ``ocoslice`` (``circuits/ocoslice.spice``). Its
blocks and their connections are drawn below.

::

   vinp ──┬─[ sampler ]── topp ──┬────────────[ comparator ]── outp/outn ──┐
   vinn ──┘  lvt TGs      topn ──┤ CDAC p/n     StrongArm + SR latch        │
   samp ─────┬─ samp_d ──────┐   │ 128 units     ▲ clk        │ valid      ▼
             │               │   │ + drivers     │            ▼       [ sar_logic ]── d7..d0, done
             │               ▼   │ on vrefp/vrefn[ clkgen ]◄── done, dacgo ─ hd cells
             │         [ sar_logic ]─ctlp/ctln───┘ self-timed     rdy ──►
             │                                    delay line ◄── dly2..dly0
   vrefp, vrefn ── CDAC drivers, decoupled in the slice

The blocks are listed below with the datasheet that describes each.

========== =============================================================== ==========================
Block      Function                                                        Document
========== =============================================================== ==========================
sampler    lvt transmission gates, coupling MIMs, clock buffers and samp_d Sampler gate resistance
cdac       64+32+16+8+4+2+1+1 MIM units a half, inverter drivers           this datasheet, section 8
comparator PMOS-input StrongArm, SR latch, valid detector (drawn)          StrongArm comparator
clkgen     self-timed clock, DAC wait, timeout line (drawn)                Self-timed clock generator
sar_logic  SAR register, DAC controls, dacgo from the control nets         SAR logic
========== =============================================================== ==========================

2 Operation
-----------

While samp is high the gates track the input and every bottom plate sits at
vrefp. When samp falls the gates turn off, and samp_d follows them. Every
control then rises, all bottom plates step to vrefn, and both top plates
drop by alpha (vrefp - vrefn) to a common mode near 0.35 V. clkgen raises clk
one start wait later. The comparator decides, valid rises and clk falls, or
the timeout ends the evaluation if valid is late. rdy rises once the latch
outputs have reached sar_logic, which stores the bit and lowers the control
of the next group on the side that was lower. dacgo changes once the control
has moved, and clkgen raises the next clk a DAC wait later. After the eighth
rdy done rises, and d7..d0 hold the code until the next samp.

The transfer is code = floor(128 + 256 vin / FS) clipped to 0..255, offset
binary, with d7 = 1 when vinp > vinn. FS is the input-referred full scale:
2 alpha (vrefp - vrefn) divided by the sampler's held gain, where alpha is the
DAC capacitance over all capacitance on a top plate with the comparator in
reset. The sampler's charge injection gives a held gain of 1.04 to 1.07, so
FS lies near 1.03 to 1.08 Vpp, and a 1.0 Vpp input does not clip.

3 Ports
-------

The ports of ``ocoslice`` are listed below.

============ ========= =============================================================
Port         Direction Function and level
============ ========= =============================================================
vinp, vinn   in        differential input, 0.9 V common mode, 1.0 Vpp full scale
samp         in        sampling pulse, 0 / vdd, high 12.5 ns every 100 ns, tracks
                       while high
dly2..dly0   in        static timeout code, 4 (100) in the benches, legal 5 to 7 at
                       the corners of section 6.1
vrefp, vrefn in        references, 1.2 V and 0.6 V, decoupled inside the slice
d7..d0       out       code, offset binary, valid from done to the next samp
done         out       high from the last bit to the next samp
vdd, vss     supply    1.62 to 1.98 V
============ ========= =============================================================

4 Operating conditions
----------------------

Every figure of this datasheet holds under the conditions below, which are
also those of the testbenches.

============================= =================================================
Condition                     Value
============================= =================================================
Supply                        1.62 to 1.98 V, through 1 ohm in the testbenches
Temperature                   -40 to 125 C
Sampling rate                 10 MS/s, samp high 12.5 ns, 100 ps edges through
                              100 ohm
Input                         0.9 V common mode, 100 ohm source a side
References                    1.2 V and 0.6 V, each through 20 ohm
Timeout code                  4 at every corner
Output load                   5 fF a pin
Locked corners                tt (27 C, 1.8 V); ss_cold (ss, -40 C, 1.62 V,
                              res and cap high); ff_hot (ff, 125 C, 1.98 V,
                              res and cap low)
============================= =================================================

5 Results over corners
----------------------

The tables below give every row of the specification and of the project,
with the worst figure over the inputs, seeds or runs at each corner, and the
netlist it comes from. Extracted means that the comparator and the clock
generator are simulated from their extracted layouts and every other block
from its schematic with estimated wire loads. Model means the error model of
section 8, whose parameters come from block simulations at the same corner.
Every figure comes from ``signoff run signoff/ocoslice.toml`` in the
clean-clone CI run at commit c29b240 unless its table names another
configuration of that run. The drift of the linearity instances, a row
added later, comes from ``signoff sim signoff/ocoslice.toml linearity
--corner tt,ss_cold --samples 100`` and from seeds 1 to 100 of ``make
linearity-ff-hot``, on the same cells. A dash
marks a corner at which the row is not judged, and bold figures miss their
limit and stand on ``signoff/pending``.

5.1 Rows of the specification
.............................

The specification's rows are listed below.

=========================================== ============== ============== =========== ======= ======
Figure                                      Limit          Netlist        tt          ss_cold ff_hot
=========================================== ============== ============== =========== ======= ======
Conversion time, sampling edge to done (ns) <= 70          extracted      39.6        55.2    35.3
Conversion time, stretch row (ns)           <= 50, stretch extracted      39.6        55.2    35.3
Code error, typical corner alone (LSB)      <= 1           extracted      1           -       -
Code error, every corner (LSB)              <= 1           extracted      1           1       1
Power at 10 MS/s (uW)                       <= 400         extracted      380         -       -
Model against transistors (LSB)             <= 1           model          0           1       1
Sampler settling at mid-scale (LSB)         <= 0.5         extracted      0.000       0.009   0.000
Comparator offset sigma, 0.3 / 0.65 V (mV)  <= 4           extracted      2.62 / 2.39 -       -
Comparator input noise, estimate (mV rms)   <= 0.8         schematic copy 0.110       0.082   0.158
Linearity, share of 100 instances passing   >= 0.99        model          1.00        1.00    1.00
Attenuation alpha                           >= 0.84        model          0.9226      0.9306  0.9127
SNDR, 1.0 Vpp near 4.9 MHz (dB)             >= 46          model          49.35       46.74   49.56
SNDR, 1.0 Vpp near 39 MHz (dB)              >= 44, stretch model          48.06       35.95   49.30
Logic bench failures                        0              RTL and gates  0           -       -
Logic bench codes checked                   >= 256         RTL and gates  256         -       -
Reset test, unknown outputs                 0              RTL and gates  0           -       -
Flow setup slack (ns)                       >= 0           routed         0.006       -       -
Flow hold slack (ns)                        >= 0           routed         0.259       -       -
Flow detailed-route violations              0              routed         0           -       -
Flow clock period (ns)                      <= 8.75        constraints    7.00        -       -
=========================================== ============== ============== =========== ======= ======

The logic and flow rows run once, in Icarus and in the flow's own slow and
fast corners (SAR logic datasheet), and are filed under tt. The
specification's linearity row is judged at tt, and the project's row
linearity_corners holds it at ss_cold and ff_hot. Linearity fails at ff_hot.
Over 300 instances there (``make linearity-ff-hot``, on the comparator of
this run) 292 of 299 pass, 97.7 % against 99 %, with DNL 0.54 LSB at the
99th percentile and 0.71 LSB at worst, and one instance gave no figure. The
100 instances of the CI row, seeds 1 to 100, all pass. Every failing
instance moves its comparator offset by more than 2 mV between the d7 and
d0 common modes (section 8), and the item stands on ``signoff/pending``.
The stretch rows
gate nothing. Conversion takes more than 50 ns at ss_cold, and at 39 MHz the
sampler's tracking lag at ss_cold costs the SNDR. The model's code differs
from the transistor code by at most 1 LSB at the 36 points.

5.2 Rows of the project
.......................

The project's own rows guard faults found on the way (design review). They
are listed below.

==================================================== ======= ========= =========== ======= ======
Figure                                              Limit   Netlist   tt          ss_cold ff_hot
==================================================== ======= ========= =========== ======= ======
Conversion time, margin row (ns)                    <= 60   extracted -           55.2    -
Power held to the earlier figure (uW)               <= 368  extracted **380**     -       -
Input-referred full scale (Vpp)                     >= 1.0  extracted 1.048       1.073   1.032
CDAC settling left at a clk rise (LSB)              <= 0.5  extracted 0.076       0.045   0.069
rdy edges at a late valid, least and most           1 and 1 extracted 1, 1        1, 1    1, 1
Timeout through the loop, rdy edges                 1       extracted 1           -       -
Timeout, stored bit equal to the rule (0)           1       extracted 1           -       -
Latch settled ahead of rdy, first timeout (ns)      >= 0.2  extracted **0**       -       -
Comparator offset drift sigma (mV)                  <= 0.4  extracted **0.588**   -       -
Drift sigma, linearity instances (mV)               <= 0.6  model     0.417       0.234   **0.817**
Comparator offset sigma, target (mV)                <= 3.2  extracted 2.62 / 2.39 -       -
Offset search steps without a decision              0       extracted 0           -       -
Comparator memory, nominal (mV)                     +-0.2   extracted -0.06       -0.03   -0.09
Comparator memory, 30 seeds (mV)                    +-0.2   extracted -0.06       -       -
Memory search steps without a decision              0       extracted 0           0       0
DNL of code 133, 0.1 LSB grid (LSB)                 +-0.5   extracted -           -       0.0
Code error under mismatch, 3 seeds (LSB)            <= 3    extracted 1           -       -
Model conversion time, one timeout (ns)             <= 70   model     40.9        57.7    36.3
Routed netlist against the simulated one            0       routed    0           -       -
==================================================== ======= ========= =========== ======= ======

The comparator's memory is half the move of its threshold from a decision
that follows a 0 to one that follows a 1, positive when a 1 raises it; the
figure is the one of largest magnitude over both common modes. It is DNL at
every transition decided after the other bit value, which the row on code
133 measures on the slice. The timeout rows run at tt in this configuration
and at ss, 125 C, 1.62 V in the crossings' (section 5.3). The latch figure
is read at the first search step that times out, and nearer the
comparator's threshold outp still stands between its levels when rdy
rises: 0.90 to 0.95 V at tt in the last steps of a 38-step search at code 5
on the circuits of commit 7a1fb0e, where the first timed-out step read
0.51 ns. At tt that first step is now a decision of 1 whose outp the latch
raises in the reset phase, after rdy (design note on the comparator's memory
of the previous decision, section 6). The bench was
also run outside CI at ss_cold and ff_hot on the same circuits (``signoff sim
signoff/ocoslice.toml timeout_loop --corner ss_cold,ff_hot``). Both give one
rdy. At ss_cold the stored bit is 0, but outp stands at 1.15 V when rdy
rises. At ff_hot the latch settles 0.59 ns ahead of rdy and stores 1, the
bit of the late decision, where the model's rule stores 0.

5.3 Drawn cells and crossed corners
...................................

Each drawn cell has its own configuration with one row on the cell alone,
and the slowest and the fastest-lowest crossings have rows of their own. The
table below gives them, from ``signoff run`` of the configuration named, at
the same commit. Every configuration below ends in SIGNOFF PASS.

========================================= ======================= ======= ==== ======= ======
Figure                                    Configuration           Limit   tt   ss_cold ff_hot
========================================= ======================= ======= ==== ======= ======
Comparator, 1 LSB decision (ns)           signoff/comparator.toml <= 3.0  1.72 2.88    1.32
Clock generator, bit cycle at code 4 (ns) signoff/clkgen.toml     <= 8.75 3.80 5.49    3.16
========================================= ======================= ======= ==== ======= ======

At the crossings (``signoff/crossings.toml``, same run) the slice converts in
56.6 ns at ss, 125 C, 1.62 V (67.8 ns before the loop was reworked) with no
code error at -0.0013 and 0.495 V, and the timeout taken through the loop
gives one rdy, stores 0 and has the latch settled 0.98 ns ahead of rdy. That
figure is read at the first search step that times out; nearer the
comparator's threshold outp still stands between its levels when rdy rises
(section 5.2). At
ff, 125 C, 1.62 V 0.495 V reads 1 LSB off, within the row. The
crossed-corner datasheet holds the full sweep of an earlier commit.

The noise figure is an estimate from .noise on a copy of the comparator's
input stage at its operating point, because ngspice has no periodic noise
analysis. Power and offset are stated at the typical corner only, as the
specification asks. The slice has no feedback amplifier and no bias
generator, so no stability or start-up row applies.

6 Timing and the timeout code
-----------------------------

A conversion is the start wait, seven bit cycles and the last decision with
its store. A bit cycle is the comparator's decision, valid to rdy, rdy to
dacgo in the logic and the DAC wait. The table below gives this budget from
the block runs of the model bench at each corner (``signoff run
signoff/ocoslice.toml``, model bench, loop block runs at code 4, clean-clone
CI run at commit c29b240; ss, 125 C, 1.62 V from ``signoff sim
signoff/crossings.toml model --corner ss_hot_low`` at the same commit). The
logic's share is also given at the flow's own corners, ss_n40C_1v60 and
ff_n40C_1v95 with the 5 % derate (``python3 flow/run.py``), where static
timing reads about twice the transistor figure at ss_cold. The SDC states the
logic's share at the flow's slow corner, and its period is the bit cycle at
ss_cold. This budget replaces the first-cut shares of the architecture
plan's budget section.

================================================= ===== ======= ====== ======== =========
Delay (ns)                                        tt    ss_cold ff_hot ss_hot   Liberty
                                                                       low      slow, fast
================================================= ===== ======= ====== ======== =========
samp_d to the first clk rise (start wait)         2.48  3.04    2.22   3.17
clk rise to valid, 1 LSB at the d0 common mode    1.89  2.81    1.78   2.82
valid to rdy                                      0.73  1.03    0.60   1.09
rdy to dacgo                                      0.61  1.01    0.49   0.93     2.24, 0.70
dacgo to the next clk rise (DAC wait)             1.71  2.19    1.53   2.28
Bit cycle, sum of the four above                  4.94  7.04    4.40   7.11
Bit cycle, longest measured                       4.91  7.05    4.37   7.03
Timeout at code 4                                 2.41  3.59    2.06   4.06
Conversion, one decision timed out (model)        40.9  57.7    36.3   59.1
Conversion, slice, worst of the inputs run        39.6  55.2    35.3   56.6
================================================= ===== ======= ====== ======== =========

The DAC wait is sized at ff_hot, where it is shortest against the CDAC's
time constant (0.24 ns there, 0.43 ns at ss_cold). The table below gives the
time each group's step needs from its dacgo edge to come within 0.25 LSB of
the value it has at the next clk rise, the worst over the twelve inputs
(slice figures dac_need_g6_ns to dac_need_g0_ns, same run), against the
shortest DAC wait of the corner. The MSB group binds, and at ff_hot the wait
leaves 0.43 ns for the drawn CDAC's wiring, which the schematics only
estimate. The start wait keeps its length and leaves at most 0.01 LSB at the
first clk rise.

=========================== ====== ======= ======
Time (ns)                   tt     ss_cold ff_hot
=========================== ====== ======= ======
Group 6 (64 units)          1.23   1.22    1.08
Group 5                     1.21   1.26    1.06
Group 4                     1.05   1.14    0.91
Group 3                     1.01   1.21    0.85
Group 2                     0.75   0.98    0.58
Group 1                     0.63   0.88    0.46
Group 0                     0.14   0.10    0.23
Shortest DAC wait           1.70   2.17    1.51
=========================== ====== ======= ======

Each decision ends when valid rises or when the timeout line fires, and the
line's length is set by the static code on dly2..dly0. The benches run at
code 4 at every corner, and the legal range is 5 to 7 (section 6.1). The
table below gives
the timeout per code on the extracted clock generator (``signoff sim
signoff/ocoslice.toml clkgen --corner C`` and ``signoff sim
signoff/crossings.toml clkgen --corner ss_hot_low`` at commit 7de726b).

==== =========== ======= ============ ===========
Code ff_hot (ns) tt (ns) ss_cold (ns) ss_hot (ns)
==== =========== ======= ============ ===========
0    0.90        1.19    1.91         1.74
1    1.17        1.44    2.20         2.38
2    1.44        1.73    2.65         2.84
3    1.76        2.09    3.14         3.53
4    2.07        2.42    3.60         4.08
5    2.38        2.78    4.08         4.75
6    2.64        3.07    4.49         5.27
7    2.94        3.41    4.95         5.92
==== =========== ======= ============ ===========

The plot below was drawn by ``make model-records`` at commit 457cd6d from
the earlier table of the same cell, whose timeouts differ from these by
under 0.1 ns.

.. image:: plot_timeout.png

6.1 Timeout code
................

The code is chosen from the runs of ``make timeout-table`` (conversions at
vin = 0 and -0.0013 V at every code, comp_resolve at every code, the clock
generator's timeouts, and the twelve inputs at code 4), made on the circuits
of commit 48c200f at tt, ss_cold, ff_hot and ss, 125 C, 1.62 V as four
parallel ``signoff sim sweeps/timeout.toml`` calls, the form that the target
now takes, and read by ``scripts/timeout_table.py``. In that run the code 4
conversions at tt, ss_cold and ff_hot and the clock generator's timeouts at
the locked corners were taken from the CI run at commit 7de726b and from
``signoff sim`` runs of the same circuits, to save time. The table below gives the conversion time at vin = -0.0013 V, which
lands the first decision near the timeout, with the code error in
parentheses where it is not zero or one LSB. A dash marks a conversion that
never finished.

==== ============ ============ ============ ============
Code tt (ns)      ss_cold (ns) ff_hot (ns)  ss_hot (ns)
==== ============ ============ ============ ============
0    31.9 (127)   45.0 (127)   26.9 (127)   45.2 (127)
1    --           --           --           50.5
2    36.5         --           31.2         54.2
3    39.0         54.5         33.8         56.5
4    39.4         55.0         35.2         56.5
5    39.4         55.0         35.3         56.5
6    39.4         55.0         35.3         56.5
7    39.4         55.0         35.3         56.5
==== ============ ============ ============ ============

At codes 0 to 2 the timeout cuts decisions that are not metastable. Code 0
times out every decision and reads 127 or 128 LSB off. At code 1 (and code 2
at ss_cold) the conversion stops: a decision cut while the SR latch is still
moving leaves outp between levels when rdy rises, neither flag of the group
is set, no control falls, and dacgo never toggles (design note on rdy from
clkb). From code 3 on every conversion finished within one LSB.

A code must also clear the longest clk high time of a decision that is not
made to approach the timeout, taken over the twelve inputs at code 4, by 10 %
at every corner. That time is 2.36 ns at tt, 3.54 ns at ss_cold, 2.04 ns at
ff_hot and 3.37 ns at ss, 125 C, 1.62 V. Code 4 clears it by only 2.6, 1.8
and 1.3 % at the three locked corners, where valid still ends those cycles
and every function row holds, and by 21 % at the crossing. At the four
corners of these runs, code 5 is the shortest code that resolves a quarter
LSB and clears that time by 10 % (15 % or more), so the legal codes there
are 5 to 7.

At sf, -40 C, 1.62 V, a skewed corner that the specification does not name
and these runs leave out, a decision near a quarter LSB can stop a
conversion at code 5, while at codes 6 and 7 the conversion finishes there
(a loop run of the comparator, the clock generator and the logic on the
circuits of commit 7a1fb0e, not repeated on the comparator of commit
c29b240).

The benches and the rows of
this datasheet still run at code 4, and moving the pins to code 5 stands on
``signoff/pending``. It adds about 0.4 ns to a conversion whose first
decision reaches the timeout and nothing to the others.


7 Power
-------

The slice draws from vdd, vrefp and vrefn, each counted as drawn whichever
way its current flows, averaged over one 100 ns period from the sampling
edge. The table below gives the range over the twelve DC inputs. Only the
typical corner is judged.

======= ================= ================ ===========
Corner  Power, least (uW) Power, most (uW) Judged
======= ================= ================ ===========
tt      356               380              yes, <= 400
ss_cold 276               293              no
ff_hot  525               560              no
======= ================= ================ ===========

The faster loop leaves the energy of a conversion nearly as it was, but the
comparator's latch clear flips the SR latch at the start of every evaluation
that follows a decision of 1, and outp carries fifteen gate inputs of the
logic. That costs 11 to 31 uW at tt, depending on the code, and the project's
row power_held, which holds the power at tt to the 368 uW of the slice before
this rework, is missed and pending (design note on the comparator's latch
clear). The comparator's inverter on set and its latch drawn on one side
took 2.8 uW off the worst input.

8 Linearity and spectra
-----------------------

The error model (``model/sar.py``) converts an input as the slice does: the
sampler's held transfer, the bottom-plate step and one raise a decision, with
each step the reference difference times a group's capacitance over all
capacitance on its top plate. It adds the sampler's tracking lag tau(v)
dv/dt from a transistor sine run, the feedthrough of a moving input into the
held plates, the comparator's offset against common mode and its memory of
the previous decision, kT/C and
comparator noise drawn from a fixed seed, the DAC settling left at each clk
rise, and the timeout through the comparator's regeneration time constant.
Every parameter comes from block simulations at the same corner and never
from the slice conversion it is compared with. In every slice run the same
bench runs the capacitance, held-transfer and offset block runs and prints
the model's code beside the transistor code. The largest difference over the
twelve inputs and three corners is 1 LSB (row model_agreement).

Linearity is judged over 100 instances at each locked corner, each a fixed
seed of the kit's mismatch models that sets the CDAC's units and the
comparator's thresholds after a 0 and after a 1 at the d7 and d0 common
modes, followed by a ramp of 64 hits a code through the model. Each decision
in the model takes the threshold that follows the decision before it, and
the first decision of a sample the one that follows the last bit of the
sample before. The offset drift between the two common modes sets the DNL at
the major transitions, and the MIM units matter less: their measured sigma
is 0.22 % a unit (design note on the model's front-end block runs, section
2). The table below gives the instances of the CI run, with the drift from
the runs named in section 5. The drift is the
offset at the d0 common mode less the one at the d7 common mode, whose
values the model takes from the capacitance runs of each corner (0.346 and
0.621 V at tt, 0.342 and 0.619 V at ss_cold, 0.352 and 0.624 V at ff_hot).

======= ======= ============= ============= ========== ==========================
Corner  Passing DNL max (LSB) INL max (LSB) Drift      Memory, d7 / d0 (mV)
                                            sigma (mV)
======= ======= ============= ============= ========== ==========================
tt      100     0.283         0.263         0.417      -0.053 to -0.026 /
                                                       -0.041 to -0.017
ss_cold 100     0.179         0.159         0.234      -0.036 to -0.013 /
                                                       -0.030 to -0.016
ff_hot  100     0.458         0.454         **0.817**  -0.107 to -0.052 /
                                                       -0.073 to -0.043
======= ======= ============= ============= ========== ==========================

Linearity fails at ff_hot. DNL grows by about 0.24 LSB for each mV of drift
there, and an instance whose drift passes about 2 mV misses 0.5 LSB at the
major transitions. Seeds 1 to 100 hold none, but over 300 instances
(``make linearity-ff-hot``) seven drift by 2.03 to 2.86 mV, and exactly
those seven fail: 292 of 299 pass, with a drift sigma of 0.84 mV. The
comparator's bisection bench agrees with the model's threshold runs seed by
seed. At the model's common modes of ff_hot, over seeds 1 to 30, the
offsets differ by at most 0.09 mV and the drifts by at most 0.03 mV, and
the bisection's drift sigma is 0.88 mV; between 0.3 and 0.65 V it is 1.18
mV (``signoff sim signoff/ocoslice.toml comp_offset --corner ff_hot
--samples 30``). At tt the bisection gives 0.588 mV between 0.3 and 0.65 V
(section 5.2); at ss_cold it was not run on this cell. The cross-coupled
PMOS threshold mismatch sets the drift, and a weaker integrating tail halves
it but needs a strong tail gated by clk to hold the power row (design note
on the comparator's offset drift at the fast corner).

The DNL and INL over the 100 instances at tt of an earlier cell are plotted
below, from ``make model-records`` at commit 457cd6d, where the largest DNL
was 0.30 LSB and the largest INL 0.28 LSB, and every instance passed.

.. image:: plot_linearity.png

SNDR is measured on a coherent record of 4096 codes of a 1.0 Vpp sine near
4.9 MHz (and near 39 MHz for the stretch row), with the noise sources drawn
from a fixed seed. ``make model-records`` also runs a full-scale ramp of 256
hits a code through the nominal model without noise, and records of 16384
codes at both tones. The table below gives its results, from the target run
at commit 457cd6d. The INL at ss_cold comes from the sampler's held
transfer, whose gain falls by about 0.2 % towards the ends of the range
there. With that transfer made linear, the same ramp through the same
model record gives 0.03 LSB. At 39 MHz
the tracking lag of the gates at ss_cold limits the SNDR, and the stretch
row is missed at that corner.

======= =========== ============= ============= ================= ================
Corner  FS_in (Vpp) DNL max (LSB) INL max (LSB) SNDR 4.9 MHz (dB) SNDR 39 MHz (dB)
======= =========== ============= ============= ================= ================
tt      1.0488      0.022         0.102         49.27             48.11
ss_cold 1.0709      0.031         0.383         46.77             36.15
ff_hot  1.0274      0.020         0.022         49.63             49.28
======= =========== ============= ============= ================= ================

The spectrum of the worst corner is plotted below.

.. image:: plot_spectrum.png

The model's transfer at tt is plotted below with the slice's twelve
transistor codes from the same make target. The timeout plot of section 6 is
drawn by the same target from the table in the self-timed clock generator
datasheet.

.. image:: plot_transfer.png

9 Layout of the drawn core
--------------------------

The comparator and the clock generator are drawn by short Magic Tcl scripts
from the kit's device generators (``layout/comparator.tcl``,
``layout/clkgen.tcl``, ``make layout``). Each has its own configuration of
kind analog, which holds the cell to zero DRC errors, an LVS match and its
own row, and extracts the netlist that the slice simulates. The comparator
measures 25.1 by 37.9 um, with its input pair in common centroid between
dummy fingers, its two halves mirrored and its SR latch on one side, and the
clock generator 29.8 by
41.6 um (StrongArm comparator datasheet and self-timed clock generator
datasheet, sections on layout). Their pictures are below (``make
plots``). The sampler, the CDAC and the logic stay schematic with estimated
wire loads.

.. image:: layout_comparator.png

.. image:: layout_clkgen.png

10 Design notes
---------------

Each design failure met on the way is kept in ``doc/notes`` with its cause
and fix. The notes are listed below by title.

- Benches: ngspice repeats the analysis after the control block
- Clock generator: a shorter wait for the bits than for the start
- Clock generator: rdy from clkb, and the comparator output's margin
- clkgen: non-monotonic timeout code at ss_cold
- Clock generator: a DAC wait that follows the CDAC
- clkgen: abutted guard rings fail Magic's DRC
- clkgen: drawn wiring slows both delay lines
- Comparator at exact balance
- Comparator offset drift between the d7 and d0 common modes
- Comparator offset drift at the fast corner
- comp_decision: the extracted comparator decides at its balanced point
- The drawn comparator in the slice
- Comparator offset set by the cross-coupled PMOS
- Comparator: a timeout stored the previous decision
- Comparator: memory of the previous decision
- Comparator: drawn wiring slows the decision at ss_cold
- Model: charge meters for the capacitance runs
- Model: front-end block runs
- Model: comparator and loop block runs
- Sampler dummy gate
- SAR logic: registered controls and one netlist for the flow
- Slice: DAC wait too short at the fast corners
- Slice: dacgo taken from the control nets
- The slice at ff, 125 C, 1.62 V
- Slice: codes at the ends of the range
- Slice: sampler charge injection read as a code error
- Slice: timeout code 3 cuts decisions at ff_hot
- Timeout table: a swept code read as a whole number

11 Scope
--------

This is one slice without digital calibration. The comparator's offset, the
CDAC's mismatch and the slice's gain are not trimmed, and the full scale of
each slice differs with its own alpha and held gain. The eight-phase clock
divider, the output retimer and a foreground radix calibration are later
work, as are the other seven slices.
