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

The figures below come from one `.ci/run` on a clean clone with an empty
HOME at commit 84983af (exit 0 after 1332 s, 22 min 12 s on eight cores).
The slice rows come from `signoff run signoff/ocoslice.toml`, whose slice
benches simulate the drawn comparator and clock generator from their
extracted layouts and every other block from its schematic. The columns
ss_hot and ff_hot_low are the crossings at ss and ff, 125 C and 1.62 V
(`signoff run signoff/crossings.toml`). Each figure is the worst over the
inputs run at that corner.

| Figure | Limit | Netlist | tt | ss_cold | ff_hot | ss_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| Conversion time, sampling edge to done (ns) | 70 | core extracted | 45.3 | 60.8 | 40.2 | 63.3 | |
| Code error against the input-referred full scale (LSB) | 1 | core extracted | 1 | 1 | 1 | 0 | **2** |
| Power at 10 MS/s, supply and references (uW) | 400 | core extracted | 369 | | | | |
| Input-referred full scale (Vpp) | 1.0 min | core extracted | 1.048 | 1.075 | 1.032 | | |
| CDAC settling left at a clk rise (LSB) | 0.5 | core extracted | 0.082 | 0.016 | 0.220 | | |
| Sampler settling error at mid-scale (LSB) | 0.5 | schematic | 0.000 | 0.009 | 0.000 | | |
| Comparator offset sigma, 30 seeds, 0.3 / 0.65 V (mV) | 4 | extracted | 2.74 / 2.32 | | | | |
| Comparator offset drift sigma, 30 seeds (mV) | 0.4 | extracted | **0.706** | | | | |
| Comparator input noise, estimate from .noise (mV rms) | 0.8 | schematic copy | 0.11 | 0.08 | 0.16 | | |
| Code error under mismatch, 3 seeds (LSB) | 3 | core extracted | 1 | | | | |
| Comparator, 1 LSB decision from the opposite state (ns) | 3.0 | extracted | 1.75 | 2.87 | 1.40 | | |
| Clock generator, decided bit cycle at code 4 (ns) | 8.75 | extracted | 4.21 | 6.00 | 3.53 | | |

Figures in bold miss their limit and stand on `signoff/pending` with their
reasons. The comparator's and the clock generator's own configurations end
in SIGNOFF PASS with zero DRC errors in both decks and an LVS match, and the
comparator's planted latch-node load is caught; so is the sampler's planted
clock-phase fault in the slice's configuration.

The comparator holds its tail at ground in reset. With a floating tail, as
first drawn, the slice read 2 LSB off at ff_hot (design note on the drawn
comparator in the slice). The price is offset drift: 0.706 mV over 30 seeds
and 0.565 mV over 300 seeds of the drawn cell (`make offset-300`), against
0.350 mV for the drawn cell with the floating tail; the offset sigmas over
300 seeds are 2.59 and 2.41 mV. At ff, 125 C and 1.62 V the transfer is
wider than the charge-measured full scale, mostly because the sampler's lvt
PMOS switches do not turn off against their own charge injection at that
supply, and 0.495 V reads 252 against 250 (design note on the slice at ff,
125 C, 1.62 V). The crossed corners are in the
crossed-corner datasheet, and the timeout code is chosen in the self-timed
clock generator datasheet. `make slice-mismatch` (ten seeds at -0.387,
-0.0013, 0.0091 and 0.316 V, tt, drawn core) gave code errors of 0 to 1 LSB
at every input, against the 3 LSB bound of the mismatch row.

Power and offset are stated at the typical corner only, as the specification
asks. The slice has no feedback amplifier and no bias generator (references
and the sampling pulse come from outside), so no stability or start-up row
applies.

Rows that are not met yet, and parts of the specification that are not
built yet (the model, the logic's own bench and flow), are listed in
`signoff/pending` with their reasons. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off.

## 2 Ports

The slice is the subcircuit `ocoslice` in `circuits/ocoslice.spice`. Its
ports are listed below.

| Port | Direction | Level |
|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 1.0 Vpp differential full scale |
| samp | in | 0 / vdd, high 12.5 ns every 100 ns; tracking while high |
| dly2..dly0 | in | static timeout code, 4 (100) at every corner, legal 4 to 7 |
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
    make offset-300      # comparator offset and drift over 300 seeds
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
