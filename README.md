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
HOME (exit 0 after 1151 s, 19 min 11 s on eight cores). The slice rows come
from `signoff run signoff/ocoslice.toml`, whose slice benches simulate the
drawn clock generator from its extracted layout and every other block,
the comparator included, from its schematic (design note on the drawn
comparator in the slice). The column ss_hot is the crossing at ss, 125 C and
1.62 V (`signoff run signoff/crossings.toml`). Each figure is the worst over
the inputs run at that corner.

| Figure | Limit | Netlist | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| Conversion time, sampling edge to done (ns) | 70 | clkgen extracted | 42.3 | 55.9 | 38.6 | 59.2 |
| Code error against the input-referred full scale (LSB) | 1 | clkgen extracted | 1 | 1 | 1 | 1 |
| Power at 10 MS/s, supply and references (uW) | 400 | clkgen extracted | 325 | | | |
| Input-referred full scale (Vpp) | 1.0 min | clkgen extracted | 1.051 | 1.078 | 1.035 | |
| CDAC settling left at a clk rise (LSB) | 0.5 | clkgen extracted | 0.070 | 0.014 | 0.072 | |
| Sampler settling error at mid-scale (LSB) | 0.5 | schematic | 0.000 | 0.009 | 0.000 | |
| Comparator offset sigma, 30 seeds, 0.3 / 0.65 V (mV) | 4 | schematic | 2.61 / 2.33 | | | |
| Comparator offset drift sigma, 30 seeds (mV) | 0.4 | schematic | 0.534 | | | |
| Comparator input noise, estimate from .noise (mV rms) | 0.8 | schematic | 0.14 | 0.11 | 0.19 | |
| Code error under mismatch, 3 seeds (LSB) | 3 | clkgen extracted | 1 | | | |
| Comparator, 1 LSB decision from the opposite state (ns) | 3.0 | extracted | 1.80 | 2.93 | 1.47 | |
| Clock generator, decided bit cycle at code 4 (ns) | 8.75 | extracted | 4.21 | 6.00 | 3.53 | |

The comparator's and the clock generator's own configurations end in
SIGNOFF PASS with zero DRC errors in both decks and an LVS match, and the
comparator's planted latch-node load is caught. The drawn comparator gave an offset drift
of 0.350 mV over 30 seeds in the clean-clone `.ci/run` of commit 48f823a,
where the slice simulated it, and 300 seeds of its schematic give 0.431 mV
(`make offset-300`). `make slice-mismatch` (ten seeds at -0.387, -0.0013,
0.0091 and 0.316 V, tt, clkgen extracted) gave code errors of 0 to 1 LSB at
the first three inputs and 0 to 2 LSB at 0.316 V, against the 3 LSB bound
of the mismatch row. The crossed corners, every
block at seven crossings and the slice on the drawn core, are in
`doc/crossings.rst`, and the timeout code is chosen in `doc/clkgen.rst`.

Power and offset are stated at the typical corner only, as the specification
asks. The slice has no feedback amplifier and no bias generator (references
and the sampling pulse come from outside), so no stability or start-up row
applies.

Rows that are not met yet, and parts of the specification that are not
built yet (the model, the logic's own bench and flow, and the drawn
comparator inside the slice), are listed in `signoff/pending` with their
reasons. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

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
