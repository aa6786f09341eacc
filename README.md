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

The figures below come from `signoff run signoff/ocoslice.toml`, run by
`.ci/run` on a clean clone, on schematics with estimated wire loads, before
the clock generator was drawn. Each figure is the worst over the twelve DC
inputs of the specification at that corner.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion time, sampling edge to done (ns) | 70 | 37.4 | 56.1 | 32.0 |
| Code error against the input-referred full scale (LSB) | 1 | 1 | 1 | 1 |
| Power at 10 MS/s, supply and references (uW) | 400 | 235 | | |
| Input-referred full scale (Vpp) | 1.0 min | 1.054 | 1.074 | 1.031 |
| CDAC settling left at a clk rise (LSB) | 0.5 | 0.11 | 0.01 | 0.21 |
| Comparator offset sigma, 30 seeds, at 0.3 / 0.65 V (mV) | 4 | 3.79 / 2.81 | | |
| Comparator input noise, estimate from .noise (mV rms) | 0.8 | 0.15 | 0.27 | 0.21 |
| Sampler settling error at mid-scale (LSB) | 0.5 | 0.000 | 0.009 | 0.000 |

Power and offset are stated at the typical corner only, as the specification
asks. Seven crossings of the specification's ranges (slow devices hot at
1.62 V, fast devices cold at 1.98 V, skewed devices, passives against typical
devices) are reported in `doc/crossings.rst`, where every row holds too. The slice has no feedback amplifier and no bias generator (references
and the sampling pulse come from outside), so no stability or start-up row
applies.

Rows that are not met yet, and parts of the specification that are not
built yet (the model, the logic's own bench and flow, the layout and the
planted faults), are listed in `signoff/pending` with their reasons.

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
command), ngspice, Yosys with read_slang, Magic, Python 3 with venv, the
klayout module of `$PYTHON_EXE`, and the sky130A PDK under `$PDK_ROOT`. Python packages are installed by the Makefile into
`build/venv`. Only a `signoff run` whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is on `signoff/pending`.

The two commands below set up and run on a fresh clone:

    make convert    # the twelve DC conversions at tt, with their codes
    make test       # the unit tests of the measurement and netlist code

`make layout` draws the clock generator and the comparator with Magic into
`build/gds/`, and `make plots` renders their pictures into `doc/`. The
longer sweeps are make targets that write their tables under `build/`:

    make crossings       # every block and the slice at the crossed corners
    make timeout-table   # conversion time and resolution per timeout code
    make offset-300      # comparator offset and drift over 300 seeds
    make slice-mismatch  # the slice at four inputs over ten seeds

`make signoff` runs the whole configuration at every corner, and `.ci/run`
is the continuous-integration entry.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the slice top |
| rtl | sar_logic.sv and its Yosys script |
| layout | Magic scripts of the drawn blocks |
| benches | ngspice decks, one a row group, and the slice's post-processing |
| model | the waveform reader and the ideal transfer (the error model comes later) |
| scripts | the netlist writer for the synthesized logic, the layout picture and the sweep tables |
| signoff | the configurations, the locked limits and the pending list |
| sweeps | configurations of the crossed-corner and timeout-code sweeps |
| doc | block datasheets, the crossed corners, design review and design notes |
| tests | unit tests and their inputs |
