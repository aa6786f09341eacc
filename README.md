# Ocoslice

Ocoslice is one 8-bit, 10 MS/s slice of an eight-way time-interleaved SAR ADC
for a SKY130 wireline receiver. It samples a 1.0 Vpp differential input on the
top plates of a binary CDAC, steps every bottom plate from 1.2 V to 0.6 V at
the sampling edge, and resolves eight bits with a PMOS-input StrongArm
comparator. The comparator is clocked by a self-timed clock whose evaluation
pulse ends when the comparator decides, or at the latest when a delay line set
by a static 3-bit code (dly2..dly0) times it out. Every analog block is a
hand-written SPICE subcircuit of sky130A devices, and the SAR logic is
SystemVerilog synthesized to sky130_fd_sc_hd cells that run at transistor level
inside the loop. This is one slice without digital calibration.

```
 vinp ──┬─[ sampler ]── topp ──┬────────────[ comparator ]── outp/outn ──┐
 vinn ──┘  lvt TGs      topn ──┤ CDAC p/n     StrongArm + SR latch        │
 samp ─────┬─ samp_d ──────┐   │ 128 units     ▲ clk        │ valid      ▼
           │               │   │ + drivers     │            ▼       [ sar_logic ]── d7..d0, done
           │               ▼   │ on vrefp/vrefn[ clkgen ]◄── done, dacgo ─ hd cells
           │         [ sar_logic ]─ctlp/ctln───┘ self-timed     rdy ──►
           │                                    delay line ◄── dly2..dly0
 vrefp, vrefn ── CDAC drivers, decoupled in the slice
```

## 1 Results

The full results, with every row of the specification, its netlist and the
run that made it, are in section 5 of the slice's datasheet, Ocoslice, 8-bit
10 MS/s SAR ADC slice. The figures below come from `signoff run` of every
configuration in `signoff/`, in the clean-clone CI run at commit c29b240.
The slice rows come from `signoff run signoff/ocoslice.toml`, whose slice
benches simulate the drawn comparator and clock generator from their
extracted layouts and every other block from its schematic. Model figures
come from the error model, whose parameters come from block simulations at
the same corner. The column ss_hot is the crossing at ss, 125 C and 1.62 V
(`signoff run signoff/crossings.toml`). Each figure is the worst over the
inputs run at that corner.

| Figure | Limit | Netlist | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| Conversion time, sampling edge to done (ns) | 70, and 60 at ss_cold and ss_hot | core extracted | 39.6 | 55.2 | 35.3 | 56.6 |
| Code error against the input-referred full scale (LSB) | 1 | core extracted | 1 | 1 | 1 | 0 |
| Model code against transistor code (LSB) | 1 | model | 0 | 1 | 1 | |
| Power at 10 MS/s, supply and references (uW) | 400 | core extracted | 380 | | | |
| Input-referred full scale (Vpp) | 1.0 min | core extracted | 1.048 | 1.073 | 1.032 | |
| CDAC settling left at a clk rise (LSB) | 0.5 | core extracted | 0.076 | 0.045 | 0.069 | |
| Sampler settling error at mid-scale (LSB) | 0.5 | schematic | 0.000 | 0.009 | 0.000 | |
| Comparator offset sigma, 30 seeds, 0.3 / 0.65 V (mV) | 4 | extracted | 2.62 / 2.39 | | | |
| Comparator offset drift sigma, 30 seeds (mV) | 0.4 | extracted | **0.588** | | | |
| Comparator memory of the previous decision, nominal (mV) | 0.2 | extracted | -0.06 | -0.03 | -0.09 | |
| DNL of code 133, 31 conversions 0.1 LSB apart (LSB) | 0.5 | core extracted | | | 0.0 | |
| Comparator input noise, estimate from .noise (mV rms) | 0.8 | schematic copy | 0.11 | 0.08 | 0.16 | |
| Attenuation alpha | 0.84 min | model | 0.923 | 0.931 | 0.913 | |
| SNDR, 1.0 Vpp near 4.9 MHz (dB) | 46 min | model | 49.4 | 46.7 | 49.6 | |
| Linearity, share of 100 instances passing | 0.99 min | model | 1.00 | 1.00 | 1.00 | |
| Linearity at ff_hot, share of 300 instances passing (`make linearity-ff-hot`) | 0.99 min | model | | | **0.977** | |
| Comparator offset drift sigma, 100 linearity instances (mV) | 0.6 | model | 0.417 | 0.234 | **0.817** | |
| Logic bench failures, codes, unknown outputs after reset | 0, 256, 0 | RTL and gates | 0, 256, 0 | | | |
| Flow setup slack at the slow corner (ns) | 0 min | routed | 0.006 | | | |
| Routed netlist against the simulated one, differences | 0 | routed | 0 | | | |
| Timeout through the loop: rdy edges, stored bit, latch settled ahead of rdy at the first search step that times out (ns) | 1, 0, 0.2 min | core extracted | 1, 0, **0** | | | 1, 0, 0.98 |
| Code error under mismatch, 3 seeds (LSB) | 3 | core extracted | 1 | | | |

Figures in bold miss their limit and stand on `signoff/pending` with their
recorded attempts and best figures, as does the project's row power_held,
which holds the power at tt to 368 uW and reads 380 uW. The drift row and
the ff_hot linearity figure come from later runs on the same cells (the
datasheet, sections 5 and 8). `signoff run signoff/ocoslice.toml` ends in
SIGNOFF OPEN with only those four rows failing, and the other three
configurations end in SIGNOFF PASS.

Linearity fails at ff_hot: 292 of 299 instances pass there against 99 of
100, and every failing one moves the comparator's offset by more than 2 mV
between the d7 and d0 common modes. The 100 instances that CI runs at each
corner pass. The drift comes from the cross-coupled PMOS threshold mismatch.
A weaker integrating tail halved it on the drawn cell but, with its larger
strong tail, drew 411 to 428 uW at tt, so it was not kept (design note on
the comparator's offset drift at the fast corner). The
comparator's and the clock generator's own configurations hold zero DRC
errors in both decks and an LVS match. Every planted fault is caught: the
comparator's latch-node load, the sampler's clock phase, the sampler's
coupling MIMs drawn ten times too wide (which pulls the model's alpha under
0.84) and the raised side swapped in sar_logic.sv.

The loop was reworked for time (SAR logic datasheet and the datasheet's
section 6). The logic's controls are registered flags behind one gate each,
sized to each group's CDAC driver, and the stock flow now keeps the
synthesized cells, so it times the netlist that the slice simulates. The
clock generator's bit wait is split from its start wait and sized for the
MSB group at ff_hot with a reserve for the drawn CDAC's wiring, and rdy no
longer waits for the comparator's reset. The comparator clears its SR latch
to the 0 state at the start of each evaluation, so that a timeout stores 0.
The conversion at ss_cold went from 65.6 to 55.2 ns and at ss, 125 C,
1.62 V from 67.8 to 56.6 ns.

The comparator's threshold moves by at most 0.09 mV with the decision before
it (nominal cell, every corner). Its SR
latch, its clear and the clear's gate inverter on set sit together on one
side of the cell, away from the raw and d nodes, so the clear's flip after
a decision of 1 no longer moves the next threshold. With the latch drawn
across the core the threshold moved by twice 1.2 mV at tt and twice 2.3 mV
at ff_hot, and code 133 was 1.7 LSB wide at ff_hot (design note on the
comparator's memory of the previous decision). The error model takes that
memory from the comparator's mismatch runs at each corner, and linearity is
judged at all three corners.

The latch clear costs power at tt (design note on the comparator's latch
clear), and a timeout whose latch is still moving meets rdy: at tt the timeout
bench's first timed-out step is a decision of 1 that the latch completes
after rdy, and its row stands on `signoff/pending` (design notes on rdy from
clkb and on the comparator's memory). Power and offset are stated at the typical corner
only, as the specification asks. The slice has no feedback amplifier and no
bias generator (references and the sampling pulse come from outside), so no
stability or start-up row applies. This is one slice without digital
calibration. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off.

## 2 Ports

The slice is the subcircuit `ocoslice` in `circuits/ocoslice.spice`. Its
ports are listed below.

| Port | Direction | Level |
|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 1.0 Vpp differential full scale |
| samp | in | 0 / vdd, high 12.5 ns every 100 ns; tracking while high |
| dly2..dly0 | in | static timeout code, 4 (100) in the benches, legal 5 to 7 at the corners of the datasheet's section 6.1 |
| vrefp, vrefn | in | 1.2 V and 0.6 V |
| d7..d0 | out | offset binary, d7 = 1 when vinp > vinn |
| done | out | high from the last bit to the next samp |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3 Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice, Yosys with read_slang, Magic, Icarus Verilog, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Python 3 with
venv, the klayout module of `$PYTHON_EXE`, and the sky130A PDK under
`$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are
installed by the Makefile into `build/venv`. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is on `signoff/pending`.

The two commands below set up and run on a fresh clone:

    make convert    # the twelve DC conversions at tt, with their codes
    make test       # the unit tests of the model, measurement and netlist code
    make logic      # the SAR logic's Icarus bench and reset test
    make flow       # the SAR logic through the stock OpenROAD flow

`make layout` draws the clock generator and the comparator with Magic into
`build/gds/`, and `make plots` renders their pictures into `doc/`. The
longer sweeps are make targets that write their tables under `build/`:

    make crossings       # every block and the slice at the crossed corners
    make timeout-table   # conversion time and resolution per timeout code
    make offset-300      # comparator offset, memory and drift over 300 seeds
    make linearity-ff-hot  # 300 linearity instances at ff_hot, drift of two benches seed by seed
    make slice-mismatch  # the slice at four inputs over ten seeds
    make model-records   # the model's ramp and long spectra, and the datasheet plots

`make signoff` runs the whole configuration at every corner, and `.ci/run`
is the continuous-integration entry.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the slice top |
| rtl | sar_logic.sv, its Yosys script, and the Icarus bench and reset test in rtl/tb |
| layout | Magic scripts of the drawn blocks |
| benches | ngspice decks, one a row group; the slice, model, linearity and logic command benches; the model's block decks in benches/model |
| model | the error model (sar.py), its block runs (frontend.py, loop.py, parameters.py), the SNDR and linearity measurement, the waveform reader |
| flow | the ORFS configuration, constraints and script of sar_logic |
| scripts | the netlist writer for the synthesized logic, the layout picture, the sweep tables and the model's records and plots |
| signoff | the configurations, the locked limits and the pending list |
| sweeps | configurations of the crossed-corner and timeout-code sweeps |
| doc | the slice datasheet, block datasheets, the crossed corners, design review and design notes |
| tests | unit tests and their inputs |
