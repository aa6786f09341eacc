.. ==============================================================================
.. sar_logic.rst -- SAR register, DAC controls and strobe
.. ==============================================================================

SAR logic
=========

sar_logic holds the successive-approximation register of the slice, drives
the bottom-plate controls of both CDAC halves and gives clkgen the strobe
dacgo. It is written in SystemVerilog (``rtl/sar_logic.sv``), synthesized by
Yosys to sky130_fd_sc_hd cells (``make sarlogic``, script ``rtl/synth.tcl``),
and the resulting netlist runs at transistor level inside the slice. It has
16 flip-flops (eight decided flags, of which the last is done, and eight
decision bits) and 46 other cells, with no scan. Every flop is clocked by rdy
and cleared while samp_d is high.

1 Function
----------

samp_d high clears every flop and holds every control low, so all bottom
plates sit at vrefp while the input is tracked. When samp_d falls, all of
ctlp, ctln and ctld rise together and every bottom plate steps to vrefn. Each
rising edge of rdy then stores one decision from outp. Decision k (k = 7 to 1)
raises group k-1 on the n side (ctln low) when d[k] is 1, and on the p side
(ctlp low) when d[k] is 0. outn is not read. A comparator timeout leaves outp
and outn both low, so the stored bit is 0. After the eighth rdy edge done
rises and d[7:0] holds the code until samp_d rises again.

The state of the outputs after each step is given below.

=================== ======================== ======== ====== ===========
Step                Controls                 dacgo    done   d
=================== ======================== ======== ====== ===========
samp_d high         all low                  0        0      0
samp_d falls        all high                 0        0      0
rdy n (1 to 7)      group 7-n lowered        n mod 2  0      bits 7..8-n
rdy 8               unchanged                1        1      code
=================== ======================== ======== ====== ===========

dacgo is made from the control nets (module dac_strobe). After the sampling
edge a group is raised when one of its two controls is low, and the groups
are raised from 6 down to 0, one per decision. With r_k = not (ctlp[k] and
ctln[k]), the strobe is

    dacgo = armed (r6 r5' + r4 r3' + r2 r1' + r0)

which changes through exactly one term at each decision, after the control
that moved. armed is the first decided flag. It holds the strobe low through
reset and the sampling edge, where every control rises and each group reads
as raised for a moment (section 6), and it rises at the first rdy, ahead of
the first control that it moves. The strobe toggles on rdy edges 1 to 7 and
not on the eighth, where done stops clkgen. Yosys would fold the strobe back
onto the flops, so ``rtl/synth.tcl`` maps dac_strobe as a module of its own
and flattens it afterwards. It maps to four nand2, three a21oi and an o41a.

2 Ports
-------

The ports are listed below.

========= ==== =====================================================
Port      Dir  Function
========= ==== =====================================================
samp_d    in   clears the logic while high, its fall starts a conversion
rdy       in   stores one decision on each rising edge
outp      in   comparator decision, stored as d
outn      in   complement of outp from the SR latch, not read
ctlp[6:0] out  p-side bottom-plate control of groups 6 to 0
ctln[6:0] out  n-side bottom-plate control of groups 6 to 0
ctld      out  control of the dummy units of both halves, inverse of samp_d
dacgo     out  DAC strobe to clkgen, toggles once per lowered control
d[7:0]    out  code, offset binary
done      out  high from the eighth rdy edge to the next samp_d
========= ==== =====================================================

3 Logic bench
-------------

The testbench ``rtl/tb/sar_logic_tb.sv`` converts every code from 0 to 255.
Its comparator model reads the residue from the device's own controls (the
target in half LSB, moved by 2^(g+1) for each raised group g), so a control
on the wrong side walks the conversion away from its target. After each
rdy edge it compares the controls, ctld, dacgo, done and the bits decided so
far against a reference model of the sequence, and it counts every control
and dacgo edge that lasts 1 ps or more, so each step must lower exactly one
control and toggle dacgo exactly once (none on the eighth). At every dacgo
edge the strobe must already equal the parity of the raised groups, so it
can lag the controls but never precede them. It then runs a comparator timeout
(outp and outn both low) at each of the eight steps for six codes, which
must store 0, and a reset after each number of steps from 0 to 8 followed by
a whole conversion.

The same testbench runs on the RTL and on the gate-level netlist of
``rtl/synth.tcl`` with the kit's cell models (FUNCTIONAL, flops with a 1 ns
unit delay). Zero-width pulses are not counted, because in zero-delay
simulation they only show the order in which the simulator updates flops on
the same edge. Transistor-level edges are covered in section 6.

The results are given below, from ``python3 benches/logic_run.py``, the
command of the logic bench (2.8 s in total for synthesis and all four runs).

======================== ======== ============
Figure                   RTL      Gate level
======================== ======== ============
Conversions              313      313
Codes compared (0..255)  256      256
Failures                 0        0
======================== ======== ============

The bench prints failures as their sum over both views and codes_checked as
the smaller count.

4 Reset test
------------

The reset test ``rtl/tb/sar_logic_reset_tb.sv`` starts with every flop
unknown and clocks twice with an unknown comparator before any reset. It
counts the output bits (ctlp, ctln, ctld, dacgo, d and done, 25 bits) that
are X or Z in the first reset, after the following sampling edge, in a reset
during a conversion that stored an unknown decision, after the next sampling
edge, and in a reset taken while rdy is high.

The results are given below, from the same command.

=================================== ======== ============
Figure                              RTL      Gate level
=================================== ======== ============
Unknown bits before the first reset 24       24
Unknown bits after every reset      0        0
=================================== ======== ============

The bench fails if the outputs were already known before the first reset.

5 Place and route
-----------------

The synthesized netlist (the one the slice simulates) is placed and routed by
the stock OpenROAD flow scripts for sky130hd, in a 60 x 60 um die, with the
slow corner sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner
sky130_fd_sc_hd__ff_n40C_1v95, a 5 % derate on every delay and a hold margin
of 0.1 ns. Timing is read from the routed database with its extracted
parasitics. The flow's own synthesis is not used because it would flatten
dac_strobe before mapping.

The constraints in ``flow/constraint.sdc`` are listed below.

=========================== ============ ==============================================
Constraint                  Value        Origin
=========================== ============ ==============================================
rdy period                  6.5 ns       bit cycle at ss, -40 C, 1.62 V
outp, outn input delay, max 5.31 ns      settled 1.19 ns before rdy (ff_hot, smallest)
outp, outn input delay, min 2.0 ns       held through the shortest DAC wait
ctl*, dacgo output delay    4.75 ns      1.75 ns from rdy
d, done output delay        0            within the next bit cycle
samp_d to ctl*, ctld        3.0 ns       start wait
samp_d to flop resets       2.0 ns       before the first rdy
ctl* load                   60 fF        MSB driver gate
other outputs               5 fF
input drive                 inv_2
=========================== ============ ==============================================

The flow places the controls' and the strobe's gates at the block's pins
without port buffers (DONT_BUFFER_PORTS), as the slice wires them to the
CDAC drivers. The results are given below, from the flow bench (``signoff
sim signoff/ocoslice.toml flow --corner tt``, which runs ``python3
flow/run.py``, about 3.5 minutes wall on one core beside other jobs). Delays
are arrivals at the pins from the rdy edge at the block's pin, with the clock
tree and the derate.

=============================== =========== ===========
Figure                          slow        fast
=============================== =========== ===========
Setup slack (ns)                -1.508      0.807
Hold slack (ns)                 0.993       0.296
rdy to ctl*, shortest (ns)      2.009       0.638
rdy to ctl*, longest (ns)       2.583       0.822
rdy to dacgo, shortest (ns)     1.902       0.600
rdy to dacgo, longest (ns)      3.258       0.943
Strobe lag bound (ns)           -0.434      -0.154
Detailed-route violations       0           0
=============================== =========== ===========

The strobe lag bound is the earliest arrival of dacgo through the fall of a
control (minimum delays) less the latest fall of that control at its pin
(maximum delays), the smallest over the fourteen controls. It is a bound that
sets the fast and the slow timing of one net against each other, with the
derate on both, and not a measured early edge. On transistors the strobe follows
the controls by construction (section 6), and the slice's settling left at
each clk rise shows no sign of an early strobe.

The slow corner misses the 1.75 ns budget from rdy to the outputs. The
controls alone arrive 2.0 to 2.6 ns after rdy there: the clock tree takes
about 0.6 ns and a dfrtp_1 0.84 ns before the control's a21oi drives its
60 fF. The strobe adds three gates after the control. The slice has no
clock tree (clkgen drives the sixteen clock pins directly), and on the
kit's transistors at ss, -40 C, 1.62 V rdy to dacgo takes at most 1.42 ns
in the slice (figure rdy_dacgo_max_ns), so the flow's slow corner is the
more pessimistic of the two.

Three forms of the logic were run through the flow, and the row
logic_setup_slack stays open with its best figure. They are listed below.

======= ============================================== ================
Attempt Form                                           Setup slack, slow
======= ============================================== ================
1       strobe from the exclusive OR of each control   -1.312 ns
        pair, port buffers
2       present strobe (armed flag, NAND of each       -1.728 ns
        pair), port buffers
3       present strobe, no port buffers                -1.508 ns
======= ============================================== ================

Attempt 1 has the best slack but pulses dacgo at the sampling edge
(section 6), so attempt 3 is the design. Attempt 2 maps the OR of the four
terms and the armed flag into one o41a_1, whose four series PMOS make it the
slowest gate of the path. Keeping the control nets unbuffered with
dont_touch was also tried with attempt 1. It stopped the flow at the
floorplan's pin swap (ODB-0372), and with pin swapping off it left rdy to
dacgo at 4.57 ns, because the a21oi then drove 70 fF alone.

6 Strobe edges on transistors
-----------------------------

The bench ``benches/logic/strobe_edges.sp`` runs the synthesized netlist on
the kit's transistors with its inputs through inv_2 cells, the controls
loaded with the estimated gate of each group's driver (60 fF for group 6
down to 3 fF), and eight decisions of 1 (code 255, where decided and d of a
bit rise on the same edge). It prints the peak of dacgo between the sampling
edge and the first rdy (strobe_pulse_v), the number of dacgo edges in the
run (seven are expected), and the largest dip of a p-side control that must
stay high (control_dip_v).

When samp_d falls, both controls of every group rise, but not together. The
ctlp gate is an a21oi with the inverted bit (1 in reset) on one of its A
inputs, so it pulls up through one PMOS of its A pair, while the ctln gate
pulls up through two. In group 6, with the largest load, ctln6 rises before ctlp6 by
group6_skew_ns, and between the two edges the group reads as raised. The
first strobe, without the armed flag and with r_k the exclusive OR of the two
controls, pulsed to 1.267 V (tt), 1.240 V (ss_cold) and 1.567 V (ff_hot) there
and gave nine edges in place of seven. The armed flag removes the pulse.

The results of the present strobe are given below, from ``signoff sim
signoff/ocoslice.toml strobe_edges --corner C`` (about 3.5 minutes a corner).

=================== ======= ======= =======
Figure              tt      ss_cold ff_hot
=================== ======= ======= =======
strobe_pulse_v (V)  0.0005  0.0002  0.0010
group6_skew_ns      0.253   0.531   0.149
strobe_edges        7       7       7
control_dip_v (V)   0.078   0.039   0.117
=================== ======= ======= =======

The decisions give one dacgo edge each, and the race between decided and d
of a bit on the same rdy edge moves no control by more than control_dip_v.
