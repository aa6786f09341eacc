# Model: comparator and loop block runs

## 1 Design

The model takes the comparator's offsets, decision time and noise, and the loop's delays, from four short transistor runs at the corner it models, never from the slice run that it is compared with. Each run is a deck body in benches/model that model/loop.py hands to the model's ngspice runner with signoff's header and netlist, so the drawn comparator and clock generator are simulated from their extracted layouts. A body reads the values its caller sets (common modes, thresholds, the timeout code) from a parameter file that loop.py writes into the run folder.

The runs are listed in the following table. Voltages are in V and times in s.

| Function | Deck | Run | Returns |
|---|---|---|---|
| offsets | comp_threshold | The comparator in the circuit of the comp_offset bench (1 kohm and a 26.5 um MIM on each input, an inv_4 clock), evaluated once from the operating point for each input, nine or ten inputs over both common modes. | cm_low, cm_high, offset_low, offset_high |
| decision | comp_regeneration | The same circuit at the d0 common mode, inputs of 4.1 mV and 50 uV on both sides of the threshold that offsets found, then a transient and a .noise run at each common mode as in the comp_noise bench. | t_lsb, tau_regen, t_small, noise_low, noise_high, t_int_low, t_int_high |
| cycle | clk_conversion, clk_timeout | One conversion of the slice without its sampler: the drawn clock generator and comparator, the synthesized logic and both CDAC halves with the slice's reference decoupling and wire loads. A second run times out a lone clock generator whose valid never rises, with the comparator on clk. | t_start, t_clk_fall, t_rdy, t_logic, t_logic_bits, t_logic_control, t_wait, t_settle_min, t_store, t_timeout, bit_cycle, bit_cycle_parts, t_conversion, t_decide_max, cycles_decided, control_glitches |

The offset is the input difference (inp - inn) at which outp turns high, the sign that the conversion model subtracts from the residue. In the conversion run the top plates start at the input from the operating point and are held there through 100 Mohm, 140 us against a 70 ns conversion, so the sampling edge drops every bottom plate as in the slice. The input is -43 mV, about ten LSB below mid-scale. It raises the MSB group on the p side, and its last decision came within 0.09 ns of t_lsb at every corner, so no cycle of the run was near metastable.

## 2 Offset by secant steps

Until the raw nodes have split by about 0.3 V, the split of one evaluation at any instant is proportional to the input's distance from the threshold, to within a few percent. Two runs near the threshold, read at the last instant both are still that linear, therefore give the threshold as the zero of a secant. The deck steers the input towards the threshold with a probe, a 1 mV step, a secant, a 0.3 mV step and a second secant at the first common mode, with one more 0.3 mV step when the last two runs lie over 0.6 mV apart. The second common mode starts from the first one's answer, with a probe, a 0.3 mV step, a secant and a 0.3 mV step. A run stops once a raw node passes 0.75 vdd. loop.py then takes the two runs that stayed linear longest, at least 50 uV apart, and refuses a pair more than 1.5 mV from its answer, or any run that decided against it. Started from probes up to 33 mV away from the threshold (tt, seed 1, in scratch copies of the deck), it ended within 11 uV of the fine bisection of the table below each time.

The input is moved with alter, never with alterparam and reset. A reset re-reads the whole netlist and costs about 0.2 s, four times a whole evaluation. Each run starts from the operating point in reset, so no earlier decision is held in the comparator. A scratch deck at tt (seed 1) evaluated 3.25 mV after a decision at +20 mV and again after one at -20 mV, and the two splits were identical in every digit.

The following table compares the method with comp_offset (a ten-step bisection of +-30 mV, whose answer is the middle of a 0.059 mV bracket) and with a twelve-step bisection of a 0.1 mV bracket in the same circuit at a 5 ps step, run outside the project. comp_offset was run as `signoff sim signoff/ocoslice.toml comp_offset --corner tt --samples 3`. The secant figures come from `python3 -m model.loop offsets --common-modes 0.3 0.65` as a command bench with cells comparator and sky130_fd_sc_hd__inv_4, run by `signoff sim` at tt with `--samples 3`. Both use the same seeds, and the comparator draws the same mismatch in both because the devices ahead of it are placed alike.

| Seed | Common mode (V) | comp_offset (mV) | Secant (mV) | Fine bisection (mV) | Secant - comp_offset (mV) | Secant - fine (mV) |
|---|---|---|---|---|---|---|
| 1 | 0.30 | 3.2520 | 3.2582 | 3.2670 | +0.0062 | -0.0088 |
| 1 | 0.65 | 3.2520 | 3.2256 | 3.2290 | -0.0264 | -0.0034 |
| 2 | 0.30 | -2.3145 | -2.3329 | -2.3310 | -0.0185 | -0.0019 |
| 2 | 0.65 | -2.3731 | -2.3981 | -2.4010 | -0.0250 | +0.0029 |
| 3 | 0.30 | -5.2441 | -5.2067 | -5.2191 | +0.0375 | +0.0124 |
| 3 | 0.65 | -4.5410 | -4.5029 | -4.5149 | +0.0381 | +0.0120 |

Every secant answer lies within comp_offset's bracket of the fine answer, and within 12.4 uV of the fine answer. Without mismatch the secant answers lay within 7.4 uV of the fine bisection at tt and ff_hot (0.36 and 0.64 V) and ss_cold (0.3 and 0.65 V).

Note that the mismatch a seed draws depends on ngspice's compatibility mode, which signoff sets in its start-up file (ngbehavior=hsa). The same deck run outside signoff draws a different comparator for the same seed.

## 3 Decision time and noise

The decision time is taken from clk rising to valid rising, both at half the supply, with the comparator's own loads of the comp_decision bench. The inputs are set about the threshold that offsets found, on both sides, so the layout's own offset (up to 1.1 mV at ff_hot) does not enter. t_lsb is the slower side at 4.1 mV. tau_regen is fitted to the mean of both sides at 4.1 mV and 50 uV, t(v) = t_lsb + tau_regen ln(4.1 mV / v), which takes out an error of the threshold to first order. The noise is an estimate from .noise, as in comp_noise: the input stage copy at its integration operating point, integrated from 1 kHz to 1/(2T).

## 4 Figures

The figures below come from the command bench loop (`python3 -m model.loop`, cells comparator, clkgen, cdac and the logic's and the bench's kit cells, the comparator and clock generator extracted from their layouts, the logic netlist build/sarlogic/sar_logic.spice) in a configuration that includes signoff/ocoslice.limits.toml and signoff/parts/blocks.toml, run as `signoff sim CONFIG loop --corner C -j 1` at each corner, timeout code 4, no mismatch.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_low, 0.36 V (mV) | -0.632 | -0.400 | -1.132 |
| offset_high, 0.64 V (mV) | -0.708 | -0.382 | -1.046 |
| t_lsb (ns) | 1.883 | 2.866 | 1.757 |
| tau_regen (ps) | 55.3 | 80.8 | 46.2 |
| noise_low / noise_high (mV) | 0.106 / 0.110 | 0.079 / 0.082 | 0.153 / 0.158 |
| t_start, samp_d to first clk (ns) | 2.413 | 2.962 | 2.142 |
| t_clk_fall, valid to clk fall (ns) | 0.298 | 0.478 | 0.219 |
| t_rdy, valid to rdy (ns) | 1.072 | 1.459 | 0.859 |
| t_logic, rdy to dacgo, slowest (ns) | 1.019 | 1.691 | 0.807 |
| t_logic_control, rdy to the last control (ns) | 0.474 | 0.712 | 0.407 |
| t_wait, dacgo to next clk (ns) | 2.388 | 2.998 | 2.143 |
| t_settle_min, last control to next clk (ns) | 2.670 | 3.355 | 2.374 |
| t_timeout, code 4 (ns) | 2.392 | 3.550 | 2.042 |
| t_store, last rdy to done (ns) | 0.262 | 0.422 | 0.210 |
| bit_cycle, longest measured (ns) | 6.332 | 8.614 | 5.595 |
| bit_cycle_parts (ns) | 6.448 | 9.080 | 5.634 |
| bit cycle from t_lsb (ns) | 6.363 | 9.014 | 5.565 |
| t_conversion, samp_d to done, measured (ns) | 47.90 | 65.12 | 42.41 |
| t_conversion from the parts (ns) | 48.46 | 67.60 | 42.69 |

No control net crossed mid-supply more than once in any cycle, and every cycle of the conversion was decided.

t_rdy includes the comparator's reset. rdy waits for valid to fall again, which comes about 0.6 ns after clk falls at tt, so valid to rdy is twice the 0.5 ns budgeted in Ocoslice architecture, section 5. rdy to dacgo is longest after d7, because ctlp6 or ctln6 drives the MSB drivers, and dacgo follows the control by a further 0.4 to 1.0 ns through the parity gates.

## 5 How the delays add up

Each bit cycle is the decision (clk to valid), valid to rdy, rdy to dacgo and the DAC wait (dacgo to the next clk). The conversion from samp_d falling is the start wait, seven bit cycles, the last decision and its rdy, and the store. The per-cycle split of the ss_cold conversion above is listed in the following table, in which each row adds up to its cycle exactly.

| Cycle (decision) | clk to valid (ns) | valid to rdy (ns) | rdy to dacgo (ns) | dacgo to clk (ns) | Cycle (ns) |
|---|---|---|---|---|---|
| d7 | 2.466 | 1.459 | 1.691 | 2.998 | 8.614 |
| d6 | 2.331 | 1.438 | 1.121 | 2.932 | 7.823 |
| d5 | 2.451 | 1.404 | 1.181 | 2.906 | 7.942 |
| d4 | 2.615 | 1.393 | 1.153 | 2.936 | 8.097 |
| d3 | 2.802 | 1.393 | 1.392 | 2.997 | 8.584 |
| d2 | 2.762 | 1.383 | 0.996 | 2.934 | 8.074 |
| d1 | 2.900 | 1.381 | 1.096 | 2.903 | 8.280 |
| d0 | 2.932 | 1.387 | | | |

The model's figure takes t_lsb for every decision, the slowest valid to rdy and DAC wait, and each cycle's own rdy to dacgo (t_logic_bits), which gives 67.6 ns at ss_cold against the 65.1 ns of the run, whose early decisions had residues of several LSB. Taking the slowest rdy to dacgo for all seven cycles would add 3.2 ns at ss_cold. Both lie close to the 70 ns of the conversion row, which is counted from samp rather than samp_d.

## 6 Run time

The CPU seconds of one core are listed below, from the runs of section 4 and from repeats of the same functions on the same netlists. They rose by up to 70 % with the machine's load: the same bare parse and operating point of the offset deck took 0.64 s at one time and 1.08 s at another.

| Function | tt (s) | ss_cold (s) |
|---|---|---|
| offsets | 1.5 to 3.3 | 1.8 to 3.5 |
| decision, offsets given | 2.8 to 6.4 | 3.5 to 6.6 |
| cycle | 39 to 56 | 46 to 68 |

cycle() is dominated by the 770 transistors of the logic, about 8 ms of device evaluation for each Newton iteration, and a conversion takes about 4700 iterations. A 50 ps step ceiling, KLU (a third faster than the default solver here) and the stop at done are already in the deck; a looser reltol, a larger trtol and gear integration each saved nothing.

## 7 Not covered

- The comparator's inputs in offsets and decision are the bench's 1 kohm and MIM, not the CDAC, as in comp_offset and comp_decision.
- The timeout run's comparator has both inputs at the common mode and may decide during the timeout; its valid is not connected, so only its clk load counts.
- The conversion run was made at one input, -43 mV. Scratch runs of the same deck at tt with +43 mV and 0.183 V gave rdy to dacgo within 0.02 ns of it and t_settle_min up to 0.04 ns longer.
- cycle() was run without mismatch only.
