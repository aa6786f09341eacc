.. ==============================================================================
.. design_review.rst -- faults found in the plan and their cover
.. ==============================================================================

Design review
=============

The architecture plan was reviewed before design by readers who had no part
in it, each working concrete cases through it. A second reading of the plan
and the specification followed. Every fault that held is listed below with its
severity, the fix that the design carries and the bench or run that covers it.
Bench names refer to ``signoff/ocoslice.toml``.

1 First review
--------------

The table below holds the ten faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain-Vt transmission gates are off at mid-scale at ss, -40 C,
       1.62 V (about 1 Mohm for a 1 um gate), so the sample misses by tens of
       LSB.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt gates, the PMOS in its own n-well on
       the input side.
     - ``sampler_rv`` at ss_cold (R(v) of the gate), ``sampler`` at every
       corner (row sampler_settling).
   * - 2
     - Tracking distortion of the gate at 4.9 MHz full scale costs SNDR.
     - serious
     - Gate sized for f x tau <= 0.36 ns at every corner, checked by
       ``sampler_rv``. The model takes R(v) from a transistor sine run.
     - ``sampler_rv`` (f x tau); the model bench's transistor sine runs at
       4.9 and 39 MHz, row sndr.
   * - 3
     - Regular-Vt PMOS devices have no headroom at 0.58 to 0.65 V common
       mode at ss_cold, so late bits time out.
     - serious
     - pfet_01v8_lvt comparator pair, lvt CDAC drivers with the PMOS well
       on vrefp.
     - ``comp_decision`` at ss_cold (1 LSB at 0.64 V), ``slice`` at every
       corner with the evaluation time of each decision printed.
   * - 4
     - An offset target of 3.2 mV and the top-plate budget do not fit with
       5 fF units; alpha falls under 0.84 at ff_hot.
     - serious
     - 2.3 x 2.3 um units (9.9 fF at cap low), alpha measured by charge in
       every slice run.
     - ``slice`` (alpha at every corner), ``comp_offset``, model row
       attenuation.
   * - 5
     - Offset drift between the d7 and d0 common modes becomes DNL at code
       128.
     - serious
     - Offset found at 0.3 and 0.65 V common mode from the same seed.
     - ``comp_offset`` at both common modes; row linearity, whose 100
       instances each take the CDAC units and the offsets at the d7 and d0
       common modes from one seed.
   * - 6
     - The slice transient and the whole CI exceed their time.
     - serious
     - One DC point a run; the model's agreement in the same run; batch
       runs end their control block with ``quit``, because ngspice otherwise
       repeats the last analysis.
     - Recorded run times, section 3.
   * - 7
     - The comparator-to-register path races rdy, and the logic delay is
       taken out of the DAC wait.
     - moderate
     - rdy after a replica delay in clkgen, DAC wait started by dacgo.
     - ``slice`` prints the outp margin over rdy and the DAC settling left at
       each clk rise; the flow's constraints (rows logic_setup_slack and
       logic_hold_slack).
   * - 8
     - A delay line that passes clk's fall carries a stale timeout into the
       next cycle.
     - moderate
     - Timeout stages gated by clk, cleared within one stage.
     - ``clkgen`` at every code, ``clkgen_race``.
   * - 9
     - The 0 V point may never exercise the timeout, and a late valid can
       give two rdy edges or none.
     - moderate
     - valid detector above the latch trip level, clk held by a set-dominant
       latch and rdy derived from clk alone.
     - ``slice`` at vin = 0 and -0.0013 V, ``comp_decision`` (valid at
       balance), ``clkgen`` (cycles that never decide), ``clkgen_race``.
       In the slice, ngspice's rounding parts a balanced comparator within
       about 1.7 ns, so at code 4 the first decision at vin = 0 ends on
       valid, not on the timeout. The timeout path is exercised by the
       clkgen benches.
   * - 10
     - Alpha taken while the comparator evaluates is several percent off.
     - moderate
     - Alpha measured by the top-plate step with the comparator in reset.
     - ``slice`` (alpha_p, alpha_n).

2 Second review
---------------

The second reading found four cases. The table below holds them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The input-tied n-well of the sampler PMOS couples the moving input
       into the held top plate through the drain junction.
     - serious
     - An always-off dummy PMOS on each top plate with its well on the
       opposite input, so the coupling is common mode.
     - The model's feedthrough run (a moving input against the held
       plates) enters its SNDR. The dummies were later replaced by coupling
       MIMs (case 29).
   * - 12
     - A valid just after the timeout gives two rdy edges or none.
     - serious
     - clk is a set-dominant latch and rdy follows clk alone.
     - ``clkgen_race`` (valid stepped across the timeout).
   * - 13
     - Full scale from the top-plate step omits the sampler's
       charge-injection gain, so a 1.0 Vpp input can clip.
     - serious
     - The slice run first samples a 0.4 V input and measures the held
       gain. The input-referred full scale is the charge full scale divided
       by that gain, and must stay at least 1.0 Vpp.
     - ``slice`` (sample_gain, fs_in_vpp, row sampler_full_scale).
   * - 14
     - dacgo may come ahead of the DAC controls, which shortens settling.
     - moderate
     - ``slice`` prints the settling left at each clk rise.
     - ``slice`` (dac_settle_*, rdy_dacgo_max_ns); dacgo from the control
       nets, case 21.

3 Third review
--------------

The third reading ran the landed schematics at crossed corners and under
mismatch, and checked the plan for the drawn core, the model and the flow.
The table below holds its cases. Cases 20 to 24 are the faults of the plan's
second review round, cases 25 and 26 came from running the slice on the
drawn core, and cases 27 to 29 from the model, the logic's benches and the
flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The slowest corner is ss at 125 C and 1.62 V, not ss_cold: 61.2 ns
       a conversion, and the DAC wait, valid detector and timeout were sized
       at corners that are not the worst.
     - serious
     - The DAC wait is a poly resistor into a MIM, squared at half the
       supply, so it follows the CDAC's nearly corner-independent time
       constant. The whole crossing sweep is a make target.
     - ``signoff/crossings.toml`` (conversion and code at ss_hot_low),
       ``make crossings``.
   * - 16
     - Comparator offset drift of 1.36 mV sigma between the d7 and d0 common
       modes makes DNL at code 128, and about one instance in eight misses
       0.5 LSB.
     - serious
     - A weak tail switch alone while the pair integrates and a delayed
       strong one for the regeneration, larger cross-coupled PMOS and a
       longer NMOS pair: 0.43 mV over 300 seeds on the schematic and 0.35 mV
       over 30 seeds on the drawn cell. The tail pins of case 25 raised the
       drawn cell's drift to 0.71 mV; target 0.4 mV missed after four
       attempts (design note on comparator offset drift).
     - ``comp_offset`` rows comparator_drift (pending),
       comparator_offset_target; ``make offset-300``.
   * - 17
     - The timeout code's legal range came from the timeout against valid,
       not from conversion errors, although short codes still convert.
     - moderate
     - The code is chosen from a table of conversion time and smallest
       resolved input per code and corner.
     - ``make timeout-table``, clock generator datasheet.
   * - 18
     - Codes at the ends of the range read 1 LSB towards mid-scale.
     - moderate
     - The code follows the held charge exactly, so the comparator's
       evaluating capacitance takes no part. The sampler's held gain falls
       0.03 to 0.19 % from 0.4 to 0.495 V, and the model takes it per
       amplitude from a block run.
     - ``sampler_gain``; design note on the slice's end codes.
   * - 19
     - The noise bench simulates a copy of the input stage whose sizes can
       drift from the comparator, and the offset search carried on after a
       step without a decision.
     - moderate
     - A unit test compares every copied device with the comparator's
       schematic. Undecided steps are counted and must be zero.
     - ``tests/test_bench_copies.py``; row comparator_offset_decided.
   * - 20
     - A comparator pair four times too wide leaves alpha at 0.85 or more,
       so a planted fault there would not be caught, and a schematic patch
       never reaches the drawn comparator.
     - serious
     - The fault that moves a model figure goes into a block that stays
       schematic, sized by a run: the sampler's coupling MIMs drawn ten times
       too wide pull alpha to 0.837 at tt and 0.825 at ff_hot.
     - ``[[fault]]`` sampler_coupling_width against row attenuation; design
       note on the model's front-end block runs, section 4.
   * - 21
     - dacgo is a bare flip-flop output while each control passes a loaded
       gate, so dacgo runs ahead of the controls and no constraint can forbid it.
     - serious
     - dacgo is derived from the control nets (module dac_strobe), armed by
       the first decided flag (case 27).
     - ``slice`` rows dac_settling and figure rdy_dacgo_max_ns; the logic
       bench checks that dacgo never runs ahead of the controls; ``strobe_edges`` on
       transistors; the flow's output delays (case 28).
   * - 22
     - The model's agreement with the slice is circular if it takes the
       full scale from the slice run.
     - moderate
     - Every model parameter comes from block runs that the slice bench
       makes at the same corner (top-plate capacitances with the comparator
       in reset, the held transfer per amplitude, the offsets), never from
       the conversion it is compared with. The bench prints the model's full
       scale (model_fs_in_vpp) beside the slice's (fs_in_vpp).
     - Row model_agreement at every corner and input.
   * - 23
     - The added rows push CI past 30 minutes.
     - moderate
     - Both common modes in one offset run, the crossing sweep and longer
       mismatch runs as make targets, three seeds at two inputs for the
       slice under mismatch.
     - Recorded CI wall time, section 4.
   * - 24
     - A comparator row that probes inner nets voids a layout-fault run.
     - moderate
     - rawp, rawn, dp and dn are labelled on metal in the drawn cell, and
       the cell's own row measures ports only.
     - ``signoff/comparator.toml`` and its planted latch-load fault.
   * - 25
     - With the drawn comparator in the slice, ff_hot read 3 and 30 against
       5 and 32 at -0.495 and -0.387 V: the floating tail tied the two top
       plates together in reset and the DAC steps came out 1.4 % short.
     - serious
     - Weak tail pins hold the tail at ground in reset; the weak tail switch
       widened to 3/0.3 to keep the decision time. The slice simulates the
       drawn comparator; the codes read 4 and 31.
     - Slice rows at every corner on the extracted core; design note on the
       drawn comparator in the slice.
   * - 26
     - At ff, 125 C and 1.62 V the transfer is wider than the charge-measured
       full scale, and 0.495 V read 252 against 250.
     - moderate
     - Not mended: the sampler's lvt PMOS switches are not off against their
       own injection at 1.62 V. Kept as a row, pending.
     - ``signoff/crossings.toml`` row function_ff_hot_low; design note on the
       slice at ff, 125 C, 1.62 V. Mended by case 29.
   * - 27
     - The first dacgo from the control nets (exclusive OR of each pair)
       pulses at the sampling edge, where every ctlp rises after its ctln:
       nine strobe edges in place of seven on transistors.
     - serious
     - The strobe is held low by the first decided flag until the first
       rdy, and each pair is read through a NAND.
     - ``strobe_edges`` at every corner (seven edges, pulse under 1.1 mV);
       the logic bench; design note on dacgo from the control nets.
   * - 28
     - At the flow's slow corner (ss_n40C_1v60, 5 % derate, clock tree) the
       controls alone arrive 2.0 to 2.6 ns after rdy and dacgo up to 3.3 ns,
       against the 1.75 ns budget.
     - moderate
     - Not mended after three attempts; on transistors at ss_cold the
       slice's rdy to dacgo is at most 1.42 ns and the conversion holds.
     - Row logic_setup_slack, pending; SAR logic datasheet, section 5.
       Mended by case 30.
   * - 29
     - The always-off dummy PMOS of case 11 puts its drain junction at the
       differential input, forward biased near full scale at 125 C. It widens
       the transfer (252 against 250 at ff, 125 C, 1.62 V) and leaks in
       hold.
     - moderate
     - 3 x 3 um MIMs from the opposite input replace the dummies.
     - ``signoff/crossings.toml`` row function_ff_hot_low; design note on the
       slice at ff, 125 C, 1.62 V, sections 5 to 7.

4 Fourth review
---------------

The fourth reading ran the built slice at ss, 125 C, 1.62 V, timed the
synthesized logic at the flow's own corners and read its constraints, the
routed netlist and the timeout path. The table below holds its cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The logic's 1.75 ns share of the bit cycle cannot be met in hd cells
       at ss_n40C_1v60 with the derate, while the DAC wait left 0.007 to
       0.05 LSB at each clk rise against a 0.25 LSB target.
     - serious
     - The bit-cycle budget is measured again by block runs (datasheet,
       section 6). Registered controls and a strobe of two- and three-input
       gates; the SDC states the logic's share at the flow's slow corner
       (2.25 ns), and its period is the bit cycle at ss_cold (7.0 ns).
     - Row logic_setup_slack; rows conversion_time_margin and
       conversion_time_margin_ss_hot_low. Mends case 28.
   * - 31
     - The flow's repair steps resize and buffer the logic, so it times
       another netlist than the slice simulates.
     - serious
     - The flow keeps the synthesized cells: dont_touch on every instance
       and net, CTS skips rdy, every repair step is off. Drive is sized in
       the RTL, per group.
     - Row flow_netlist_match (the routed netlist compared net by net with
       the synthesized one) and its unit tests.
   * - 32
     - On a timeout the stored bit races rdy, and a timeout that trips
       neither latch input keeps the decision of the cycle before.
     - serious
     - outp is held low while clk is high and rawp has not risen, so each
       evaluation starts from the 0 state. A transistor bench bisects the
       first decision onto the comparator's threshold and takes the timeout
       through the comparator, the clock generator and the logic.
     - Rows timeout_fired, timeout_single_rdy_min and _max,
       timeout_stored_bit and timeout_latch_settled, with their ss_hot_low
       copies, met at the four corners. A latch edge near the timeout can
       still meet rdy: at codes 1 and 2 some conversions stop (datasheet,
       section 6.1; design note on rdy from clkb).
   * - 33
     - At ss, 125 C, 1.62 V the conversion takes 67.7 to 68.0 ns, 2 ns under
       the 70 ns row, with the CDAC and sampler still schematic.
     - serious
     - The bit wait is split from the start wait and sized for the MSB at
       ff_hot with a reserve; rdy follows clkb through a slow stage instead
       of waiting for valid to fall; the logic is faster.
     - Rows conversion_time_margin (ss_cold, twelve inputs) and
       conversion_time_margin_ss_hot_low (two inputs), both 60 ns.
   * - 34
     - Measurement and model holes: ``make timeout-table`` crashes on a
       swept code read as "0.0"; the linearity instances use a linear held
       transfer; the offset decks load the comparator with a fixed plate;
       the waveform reader accepts a cut last row.
     - moderate
     - The code is read as a whole number with a check. The other three
       holes are open and listed on ``signoff/pending``.
     - ``tests/test_conditions.py``; the timeout table regenerated (clock
       generator datasheet, section 2).
   * - 35
     - The latch clear's flip after a decision of 1 reached the raw nodes
       through the latch outputs' tracks and sb: memory 2.3 mV, code 133
       1.7 LSB wide at ff_hot.
     - serious
     - SR latch on one side; clear gated from set.
     - Rows comparator_memory, _mismatch, code_width_133,
       linearity_corners.
   * - 36
     - The datasheet called code 5 safe everywhere and the latch settled
       after every timeout, from four corners and one search step.
     - moderate
     - Claims narrowed to the runs; sf, -40 C, 1.62 V and the unsettled
       steps stated.
     - Datasheet, sections 5.2, 5.3 and 6.1.
   * - 37
     - Offset drift of 0.84 mV sigma at ff_hot failed 7 of 299 linearity
       instances there; CI's 100 seeds passed by the draw.
     - serious
     - Open: a weaker integrating tail halves it but the ungated strong
       tail broke the power row.
     - Row linearity_drift, pending; make linearity-ff-hot.

5 Run times
-----------

The table below gives the wall time of each configuration's checks in one
``.ci/run`` on a clean clone with an empty HOME, on eight cores, at commit
c29b240. The slice benches simulate the drawn comparator and clock generator
from their extracted layouts, and every slice run also makes the model's
capacitance, held-transfer and offset block runs. The slice's configuration
runs on every core, and the other three run beside it on two cores, one
after another.

================================= ===================================== ==========
Configuration                     Checks                                Wall (s)
================================= ===================================== ==========
signoff/clkgen.toml               DRC, LVS, extraction, bit cycle       67
signoff/comparator.toml           DRC, LVS, decision row, fault         150
signoff/crossings.toml            two slice runs at ss_hot_low, one at  280
                                  ff_hot_low, race, timeout through
                                  the loop
signoff/ocoslice.toml             rows (42 slice runs, 31 conversions   1285
                                  on the code 133 grid, 66 offset and
                                  memory searches, 300 linearity
                                  instances, the model at three
                                  corners, the timeout through the
                                  loop at tt, the logic bench and the
                                  flow)
signoff/ocoslice.toml             three planted faults                  77
================================= ===================================== ==========

That ``.ci/run`` took 1391 s of wall time (23 minutes), building the venv,
the synthesized logic and both layouts included, and 7164 s of CPU time
(119 minutes, user 6968 s and sys 196 s, from ``/usr/bin/time``). The same
run at commit 7a1fb0e, before the comparator's memory was mended, took 685 s
and 4303 s of CPU time (72 minutes) on this machine, where the run of commit
7de726b had taken 8876 s on an earlier one. The linearity instances at three
corners cost about 31 minutes of CPU time, the offset and memory searches
about 20 and the code 133 grid, one ngspice process of 31 conversions, about
10 minutes of one core.

The clean-clone run at commit 9c50ae4 (branch drift-ff-hot-runs, the
same circuits and benches as main), whose simulations are those of
c29b240 with one more row read from the same linearity runs, took 2216 s of
wall time and 11628 s of CPU time (194 minutes, user 11390 s and sys
239 s) on eight cores of this machine in a later session. Every configuration ran about
1.5 times longer there (the slice's rows 2021 s against 1285 s, the
crossings' 440 s against 280 s), and CI's CPU time there is over its
150-minute budget.
