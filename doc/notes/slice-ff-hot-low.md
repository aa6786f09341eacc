# The slice at ff, 125 C, 1.62 V

## 1 What was seen

With the drawn comparator and its tail pins, the slice was run at the seven crossings at -0.0013 and 0.495 V (`signoff sim sweeps/crossings.toml slice --corner ss_hot_low,ff_cold_high,ff_hot_low,sf_cold_low,fs_cold_low,tt_rc_high,tt_rc_low --at vin=-0.0013,0.495`). At ff_hot_low, 0.495 V read 252 against an ideal 250, and missed the function row by 1 LSB. Every other crossing held the row. With the comparator's schematic in the slice the same input read 251, and -0.495 V read 4 against 5, at the row's edge on both sides (slice bench at ff_hot_low, schematic and drawn comparator).

## 2 Not the comparator

The slice was run at ff_hot_low with an ideal comparator in place of the transistor one: a behavioural cell with no input current, whose decision follows the sign of the top-plate difference while clk is high (a scratch cell, not in the project). It read 8 against 9 at -0.495 V and 247 against 246 at 0.495 V, again 1 LSB outward at both ends. The transfer is wider than the charge-measured full scale without any comparator capacitance, so the term lies in the sampler and the CDAC. The drawn comparator moved 0.495 V from 251 to 252. Its 2 fF between inp and inn alone widens the transfer by 0.27 %, twice its value over the DAC capacitance, because only the difference of the top plates sees it: about 0.35 LSB at the ends.

## 3 What the waveforms show

- At the sampling edge the transmission gates' PMOS (lvt, 60/0.35, gate at vdd when off) inject their channel charge, and the top plates jump 45 mV (0.65 V input) and 121 mV (1.15 V input) above their inputs. At 1.62 V the gate of the higher plate's PMOS then sits only 0.35 V above its source, about one lvt threshold at ff and 125 C, so that switch is not off. The plates relax towards their inputs after the held difference is read: it moved by 7.5 mV in the 0.25 ns before the bottom plates fell (ideal comparator, -0.495 V).
- Each DAC step of the conversion is about 1.1 % shorter than the attenuation that the bottom-plate step measures, on the raised side: 283.75 mV for a 300 mV bottom-plate step against 285.6 mV from the measured attenuation of 0.9519 (first step, -0.495 V, ideal comparator). A step that comes out short leaves more steps to cancel the held difference, so the code moves outwards at both ends.
- With the four PMOS of the sampler (switches and dummies) made regular-Vt in a scratch copy, the shortfall fell from 1.28 to 0.47 LSB after seven steps, and the codes read 9 against 10 and 246 against 245. The same copy fails to track at ss_cold: 36 LSB of settling error at full scale, against 0.009 LSB with the lvt switches (sampler bench at ss_cold). Regular-Vt switches are therefore not the fix.

## 4 Status

The case is kept as the row function_ff_hot_low in `signoff/crossings.toml` and stands on the pending list. The mend that is left to try is in the sampler: stop the relaxation after the sampling edge, for example half-size dummy switches on the opposite clock phase that take back the PMOS channel charge. The part of the shortfall that remains with regular-Vt switches (0.47 LSB) is not explained.

## 5 Where the wider transfer comes from

The current design converts +0.495 V to 252 against 250 and -0.495 V to 4 against 5 at ff_hot_low (`signoff sim signoff/crossings.toml slice --corner ff_hot_low --at vin=0.495,-0.495 -j 2`). Its waveforms do not show a switch that stays on. A copy of that run's deck with the device currents saved (a scratch deck, not in the project) gives 59.8 uA in the topp PMOS switch 0.25 ns after samp falls, 2.6 uA at 0.30 ns and less than 0.03 uA from 0.35 ns on.

A scratch testbench holds the sampler, both CDAC halves and the drawn comparator at ff_hot_low, and steps the bottom plates with sources in the order of the conversion of +0.495 V. After the switches are off, its plates still fall by 69 mV (higher plate) and 44 mV (lower plate) within 0.4 ns, with a time constant near 80 ps. That current comes from the CDAC. The gates' charge lifts the bottom plates and vrefp through the drivers as it lands, and they settle back. The charge on each plate is kept, so the conversion does not see this tail. The held difference read 0.5 ns after samp is 3.2 mV above its settled value. In the slice samp_d falls on this tail, 0.50 ns after samp, and the slice bench reads the held value and the gain there.

The term that moves the code is a capacitance that depends on the plate voltage. In the same testbench, with every value read on settled plates, the first step (every bottom plate from vrefp to vrefn) moves the higher plate by 0.9037 of the bottom-plate step and the lower plate by 0.9127, while the raised side's steps later in the conversion give 0.9110. The held difference therefore grows by 5.4 mV (1.3 LSB) before the first decision.

The sampler's capacitance on one plate in hold was measured with an AC source on the plate (scratch deck, sampler alone, inputs at 0.9 V +- 0.2475 V). The following table lists it. The higher plate has its own input at 1.1475 V, the lower plate at 0.6525 V.

| Corner | Plate | Plate voltage | Current design | Attempt 2 (section 6) | Wells on vdd (section 8) |
|---|---|---|---|---|---|
| ff_hot_low | higher | 0.66 V | 46.4 fF | 41.2 fF | 22.0 fF |
| ff_hot_low | higher | 1.2 V | 65.3 fF | 46.7 fF | 24.7 fF |
| ff_hot_low | lower | 0.13 V | 40.8 fF | 43.2 fF | 22.4 fF |
| ff_hot_low | lower | 0.66 V | 46.5 fF | 46.0 fF | 22.1 fF |
| tt | higher | 0.66 V | 48.1 fF | 45.5 fF | 22.3 fF |
| tt | higher | 1.2 V | 59.6 fF | 50.0 fF | 24.2 fF |
| tt | lower | 0.13 V | 41.9 fF | 46.9 fF | 22.1 fF |
| tt | lower | 0.66 V | 48.1 fF | 50.2 fF | 22.3 fF |

The rise on the higher plate comes from the dummy PMOS of the opposite input. Its drain junction lies between the plate and the other input, so it sits at the differential input plus the gates' charge, and is forward biased by 0.55 V when the plate holds 1.2 V against 0.65 V in its well. Most of that junction is gate-edge sidewall, whose grading coefficient in the kit's model is 0.93. The switch's own junction sees only the gates' charge and the conversion swing, the same on both plates.

The scratch testbench separates the terms. The estimate in the next table is the code that the first-decision difference gives with the raised side's mean step, less the ideal code computed as the slice bench does it (a 0.4 V gain run and the first common step), all read on settled plates at +0.495 V and ff_hot_low.

| Sampler | Comparator | Higher plate step | Lower plate step | Code less ideal |
|---|---|---|---|---|
| current design | drawn | 0.9037 | 0.9127 | +0.81 LSB |
| current design | none | 0.9396 | 0.9458 | +0.39 LSB |
| dummies removed | drawn | 0.9205 | 0.9231 | +0.41 LSB |
| dummy wells on vdd | drawn | 0.9102 | 0.9141 | +0.53 LSB |
| attempt 2 | drawn | 0.9096 | 0.9120 | +0.41 LSB |
| attempt 2 | none | 0.9458 | 0.9450 | -0.04 LSB |
| PMOS wells on vdd, no dummies | drawn | 0.9228 | 0.9267 | +0.46 LSB |
| PMOS wells on vdd, no dummies | none | 0.9601 | 0.9608 | +0.02 LSB |

Without the dummy's junction the sampler's share is gone. The switches' own charge leaves no error once the dummy and the comparator are out (-0.04 and +0.02 LSB). The +0.4 LSB that remains with the drawn comparator belongs to its input pair, whose n-well is on vdd. In reset its input capacitance grows from 48.9 fF at 0.13 V to 53.0 fF at 0.66 V and 59.4 fF at 1.2 V (AC source on one input of the drawn comparator at ff_hot_low, scratch deck).

The forward-biased junction also leaks while the plate holds. A second scratch testbench (sampler, both CDAC halves on vrefp, comparator in reset, ff_hot_low) ramps the differential input by 0.2 V over 10 ns during hold. The following table lists how far the held difference moves within 20 ns.

| Sampler | Held at 0 V | Held at 0.4 V |
|---|---|---|
| current design | -0.001 mV | -3.84 mV |
| dummies removed | +3.03 mV | +3.04 mV |
| MIM 2.3 x 2.3 um in place of each dummy | +1.59 mV | +1.60 mV |
| attempt 2 (MIM 3 x 3 um) | +0.62 mV | +0.63 mV |
| PMOS wells on vdd, no dummies | -0.001 mV | -0.003 mV |

## 6 Attempt 2: MIM capacitors in place of the opposite-input dummies

Each dummy PMOS (xdp, xdn) was replaced by a 3 x 3 um MIM from the same opposite input to the plate (xcp from topp to vinn and xcn from topn to vinp, each with the MIM's top plate on the DAC's top plate). The MIM keeps the well coupling common mode and has no junction that the differential input can forward bias. At 3 x 3 um it is about as large as the switch's well junction. The runs were made in a scratch copy of the project with this change:

- `signoff sim signoff/crossings.toml slice --corner ff_hot_low --at vin=0.495,-0.495 -j 2`
- `signoff sim signoff/ocoslice.toml slice --corner ff_hot --at vin=0.495`
- `signoff sim signoff/ocoslice.toml sampler --corner ss_cold`

The current design was run with the last two commands as well. The following table lists the results beside those of the current design.

| Figure | Current design | Attempt 2 |
|---|---|---|
| ff_hot_low, +0.495 V: code (ideal) | 252 (250) | 251 (250) |
| ff_hot_low, -0.495 V: code (ideal) | 4 (5) | 4 (5) |
| ff_hot_low: fs_in_vpp | 1.0318 V | 1.0342 V |
| ff_hot_low: alpha | 0.9135 | 0.9164 |
| ff_hot_low: sample_gain | 1.0645 | 1.0655 |
| ff_hot_low, +0.495 V: t_conv_ns | 49.58 ns | 49.98 ns |
| ff_hot_low, +0.495 V and -0.495 V: agreement_lsb | 2 and 1 | 0 and 1 |
| ff_hot, +0.495 V: code (ideal) | 251 (250) | 250 (250) |
| ff_hot: fs_in_vpp | 1.0319 V | 1.0333 V |
| ff_hot: alpha | 0.9206 | 0.9232 |
| ff_hot: code error over three mismatch samples | 0 to 2 LSB | 0 to 1 LSB |
| ss_cold: settle_error_lsb | 0.00935 LSB | 0.00925 LSB |
| ss_cold: alpha | 0.9446 | 0.9431 |
| ss_cold: hold_droop_mv | 0.28 mV | 0.73 mV |

The top plates carry 5 to 19 fF less on the higher plate and up to 2.4 fF more on the lower plate at ff_hot_low, and up to 5 fF more on the lower plate at tt (section 5). At ss_cold, with cap high, the MIM is larger and alpha falls by 0.16 %. The hold droop in the sampler bench rises from 0.28 to 0.73 mV at ss_cold, where the MIM outweighs the well junction and the held plate follows the opposite input, while the leak at ff_hot_low is gone (section 5). The power printed at ff_hot (541.7 uW against 540.0 uW) falls outside the power row, which holds at tt only.

Attempt 2 meets function_ff_hot_low at 1 LSB at both ends, and keeps sampler_settling and sampler_full_scale. Both ends still read 1 LSB outward, with the ideal code at 250.53 and 5.47 (128 + 256 vin / fs_in).

## 7 Attempt 3: attempt 2 with a later samp_d

On top of attempt 2, the first three samp_d inverters were made 0.3 um long instead of 0.15 um. With a 60 fF load in a scratch delay deck, samp_d then falls 0.70 ns after samp at ff_hot_low (0.50 ns before) and 0.93 ns at ss_hot_low (0.69 ns before), so that the held value and the gain are read on settled plates. The conversion itself does not change, because the plates keep their charge. The same three commands as in section 6 were run in a scratch copy with both changes. The following table lists the results.

| Figure | Attempt 2 | Attempt 3 |
|---|---|---|
| ff_hot_low, +0.495 V: code (ideal) | 251 (250) | 251 (250) |
| ff_hot_low, -0.495 V: code (ideal) | 4 (5) | 4 (5) |
| ff_hot_low: fs_in_vpp | 1.0342 V | 1.0330 V |
| ff_hot_low: alpha | 0.9164 | 0.9114 |
| ff_hot_low: sample_gain | 1.0655 | 1.0597 |
| ff_hot_low, +0.495 V: t_conv_ns | 49.98 ns | 50.18 ns |
| ff_hot, +0.495 V: code (ideal) | 250 (250) | 250 (250) |
| ff_hot: fs_in_vpp | 1.0333 V | 1.0336 V |
| ff_hot: alpha | 0.9232 | 0.9161 |
| ff_hot: code error over three mismatch samples | 0 to 1 LSB | 0 to 1 LSB |
| ss_cold: settle_error_lsb | 0.00925 LSB | 0.00925 LSB |
| ss_cold: samp_d_delay_ns | 0.91 ns | 1.17 ns |
| ss_cold: hold_droop_mv | 0.73 mV | 0.73 mV |

The gain and alpha read on settled plates are 0.5 % lower than in attempt 2 at ff_hot_low, and the ideal code at +0.495 V moves to 250.67, 0.14 LSB closer to the code. The top-plate capacitance is that of attempt 2. The cost is 0.1 to 0.26 ns of conversion time. Attempt 3 meets function_ff_hot_low at 1 LSB at both ends, and keeps sampler_settling and sampler_full_scale.

## 8 Changes screened and not taken

Two other changes were tried in the scratch testbench of section 5 and not run on the slice.

- A charge-cancelling PMOS on each plate, source and drain on the plate, gate on ck, well on its own input, adds a channel that forms only while the plate is more than a threshold above ck, so it comes and goes during the conversion. At 15/0.35 um the steps are 0.861 and 0.879 and the estimate is +1.27 LSB. At 30/0.35 um alpha falls to 0.81 to 0.84 and the estimate is +16.5 LSB.
- PMOS wells on vdd and no dummies removes the well coupling itself (section 5), saves about 20 fF a plate and gives +0.46 LSB. The body effect slows tracking, and the sampler bench at ss_cold gave 0.045 LSB against 0.00935 LSB (`signoff sim signoff/ocoslice.toml sampler --corner ss_cold` in a scratch copy). Its tracking distortion at high input frequency was not checked.

## 9 Status

Attempt 2 is the design: the sampler carries the 3 x 3 um coupling MIMs in place of the dummy PMOS. The later samp_d of attempt 3 was not taken, because it only moves the point at which the bench reads the gain and costs conversion time. With attempt 2, `signoff run signoff/crossings.toml` at commit a25a42f gave 1 LSB at 0.495 V at ff_hot_low (251 against 250), meeting function_ff_hot_low, and `signoff run signoff/ocoslice.toml` at the same commit held every slice row at the twelve inputs and three locked corners. About 0.4 LSB of outward error remains with the drawn comparator, from its input capacitance near vdd.
