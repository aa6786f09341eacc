# Model: front-end block runs

## 1 Design

The model takes the sampler and CDAC parameters from six short transistor runs at the corner it models, never from the slice run that it is compared with. Each run is a deck of its own that instantiates the schematic sampler and CDAC and the extracted comparator through signoff's header and netlist, feeds them as the slice does, and writes its waveforms for model/frontend.py to reduce. Inputs, the sampling pulse and the controls come through 100 ohm with 100 ps edges, and the references through 20 ohm with the slice's own decoupling (twelve 20 x 20 um MIMs a rail). Where a run measures charge, a source holds the top plate and its current is mirrored into a 1 pF meter, which keeps the charge exact across breakpoints (design note on the charge meters).

The runs are listed in the following table.

| Function | Deck | Run | Returns |
|---|---|---|---|
| capacitances | frontend_capacitance | Every bottom plate falls with the top plates held, then each top plate steps over 0.36 to 0.64 V, first with the comparator in reset and again after clk rises. A sampler and a CDAC half alone take the same steps. | c_dac, c_top and c_top_eval of each half, c_coupling, the items c_sampler, c_cdac_parasitic, c_comparator_reset and c_comparator_eval, alpha_p, alpha_n and alpha (the smaller) |
| held_transfer | sampler_held | Five DC inputs from -0.495 to 0.495 V, each sampled by one 12.5 ns pulse into both CDAC halves (bottom plates on vrefp) and the comparator in reset. The held differential is read 10 ps before samp_d falls, the input 1 ns before the sampling edge. | vin, held, held_p, held_n |
| unit_capacitances | cdac_units | The two CDAC halves alone, each group's bottom plates falling in turn with both top plates held. The groups are solved together by least squares from the charge and every bottom plate. | units_p, units_n (groups of 1 to 64 units), dummy_p, dummy_n |
| feedthrough | sampler_feedthrough | A mid-scale sample, every bottom plate down, then vinp steps by +0.25 V and vinn by -0.25 V. | feedthrough_p, feedthrough_n, cross_p, cross_n, residue_per_vinp, residue_per_vinn |
| sampler_sine | sampler_sine | A 1.0 Vpp differential sine at vin_cm, tracked through the whole run with the loads of the held run. | v, tau_p, tau_n, tracking_error_lsb |
| dac_settling | cdac_msb | A mid-scale sample, every bottom plate down, then the p-side MSB and later the n-side MSB raised. | tau_p, tau_n, settle_error_p_lsb, settle_error_n_lsb, settle_fraction_p, settle_fraction_n, lsb_v |

Capacitances are in F, voltages in V and times in s. c_top is the whole capacitance of a top plate while the other plate is held. The n plate steps down over the span while the p plate steps up, so that the comparator decides at once when clk rises, and the static charge over the span does not depend on the direction. The comparator items are what the front end holds beyond its CDAC, CDAC wiring and sampler. Once clk is high the comparator has latched, so c_comparator_eval is the latched pair with its channel formed.

tau(v) is (v_in - v_top) / (dv_top/dt), with v_in the source ahead of the 100 ohm, so it contains the source impedance, as the slice's input does. It is fitted by least squares in 20 mV bins from 0.66 to 1.14 V over the samples whose slope is at least a fifth of the largest. The tracking error is the largest differential lag against 1 LSB = 4.1 mV. The DAC settling time constant is fitted to the tail after the error's last change of sign, and the error left is the largest from 2.0 ns after the control edge, against the LSB of the run's own charge step, 2 alpha (vrefp - vrefn) / 256.

## 2 Figures

The figures below come from the command bench frontend (`python3 -m model.frontend`, cells sampler, cdac and comparator, the comparator extracted from its layout) in a configuration that includes signoff/ocoslice.limits.toml and signoff/parts/blocks.toml, run as `signoff sim CONFIG frontend --corner C -j 1` at each corner. The main() of model/frontend.py runs every function once and prints each figure.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| c_dac_p (pF) | 1.5366 | 1.8487 | 1.2636 |
| c_top_p, reset (pF) | 1.6641 | 1.9821 | 1.3856 |
| c_top_eval_p (pF) | 1.8573 | 2.1614 | 1.5851 |
| c_sampler (fF) | 45.1 | 46.8 | 43.3 |
| c_cdac_parasitic (fF) | 30.0 | 29.9 | 30.0 |
| c_comparator_reset (fF) | 52.4 | 56.8 | 48.7 |
| c_comparator_eval (fF) | 245.7 | 236.5 | 248.1 |
| c_coupling (fF) | 2.0 | 2.2 | 2.0 |
| alpha | 0.9234 | 0.9326 | 0.9119 |
| held at 0.495 V (V) | 0.52121 | 0.51268 | 0.52707 |
| held at 0.25 V (V) | 0.26348 | 0.26000 | 0.26628 |
| unit b0 (fF) | 12.005 | 14.444 | 9.872 |
| feedthrough_p (V/V) | 0.00934 | 0.00811 | 0.01079 |
| cross_n (V/V) | 0.00934 | 0.00811 | 0.01077 |
| feedthrough_n (V/V) | 0.01034 | 0.00895 | 0.01201 |
| residue_per_vinp (V/V) | 1.4e-6 | 1.8e-7 | 1.7e-5 |
| tau at 0.90 V, 4.9 MHz (ns) | 0.370 | 0.750 | 0.276 |
| tau at 0.66 / 0.84 / 1.14 V, 4.9 MHz (ns) | 0.328 / 0.355 / 0.410 | 0.501 / 0.802 / 0.505 | 0.268 / 0.273 / 0.296 |
| tracking error, 4.9 MHz (LSB) | 1.39 | 2.82 | 1.04 |
| tracking error, 39 MHz (LSB) | 10.9 | 21.1 | 8.2 |
| DAC settling tau_p (ns) | 0.280 | 0.431 | 0.237 |
| DAC error left at 2.0 ns, p side (LSB) | 0.048 | 0.051 | 0.015 |

The two halves agree within 0.02 % in c_dac and c_top, and the held transfer is odd in the input, as the symmetric circuit asks. The held gain at 0.495 V (1.0529 at tt, 1.0357 at ss_cold, 1.0648 at ff_hot) matches the sampler gain run in the design note on the codes at the ends of the range (section 3) within 0.04 %. An input step reaches both held plates alike, because the dummies put each input's junction on the other plate, so the differential residue moves by under 2e-5 V/V. The tracking error is mostly a linear lag. At 39 MHz the fitted time constants near mid-scale fall below those at 4.9 MHz, by about 1 % at tt and ff_hot and up to 6 % at ss_cold, because the gate and its loads are not exactly a single pole.

Under signoff's mismatch models (`--samples 20` at tt) the unit_capacitances run gives a single unit's capacitance a relative sigma of 0.22 %, close to the 0.19 % that the kit's MIM model sets for a 2.3 um unit (0.47 % over the square root of the drawn area with its edge bias). This is one sixth of the 1.22 % that section 5 (Budgets) of the Ocoslice architecture assumes.

## 3 Run time

The CPU seconds of one core at ss_cold, printed by the same runs, are listed below. capacitances, held_transfer and unit_capacitances repeat in every slice run and together take 4.2 s. The same runs on a busier machine, and without signoff's ngspice start-up file, took up to 8.1 s.

| Function | CPU at ss_cold (s) |
|---|---|
| capacitances | 1.39 |
| held_transfer | 2.46 |
| unit_capacitances | 0.39 (0.4 to 0.9 under mismatch) |
| feedthrough | 1.44 |
| dac_settling | 1.86 |
| sampler_sine, 4.9 MHz | 1.39 |
| sampler_sine, 39 MHz | 1.59 |

Setting up the kit's MOSFET models takes about 10 ms a device instance (decks run to their operating point alone), so the extracted comparator's 85 devices cost about 1 s in every deck that holds it.

## 4 Planted fault

The planted fault was first sized on the sampler's dummy PMOS, made ten times too wide (600 um, with its junctions drawn to suit). The capacitances run in a copy of the project with that patch gave the following alpha.

| Corner | alpha | alpha with the fault | c_sampler with the fault (fF) |
|---|---|---|---|
| tt | 0.9234 | 0.8398 | 210.7 |
| ss_cold | 0.9326 | 0.8585 | 218.0 |
| ff_hot | 0.9119 | 0.8181 | 202.2 |

The dummies were then replaced by 3 x 3 um coupling MIMs (design note on the slice at ff, 125 C, 1.62 V), and the fault now draws those MIMs ten times too wide (30 x 3 um, tests/faults/sampler_coupling_width.patch). The same frontend command bench in a patched copy of the project (`signoff sim try.toml frontend --corner tt,ff_hot,ss_cold`) gave alpha 0.8371 at tt, 0.8472 at ss_cold and 0.8251 at ff_hot, under the specification's 0.84 at tt and ff_hot.
