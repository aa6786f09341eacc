# ==============================================================================
# synthetic.py -- made-up slice waveforms with known figures
# ==============================================================================

import numpy as np

VDD = 1.8
VREFP = 1.2
VREFN = 0.6
EDGE = 50e-12


def logic(time, toggles, start):
    """A 0/VDD waveform that starts at start and toggles at each time given."""
    value = np.full_like(time, VDD if start else 0.0)
    level = start
    for when in toggles:
        level = not level
        ramp = np.clip((time - when) / EDGE + 0.5, 0, 1)
        value = np.where(time >= when - EDGE / 2,
                         (ramp if level else 1 - ramp) * VDD, value)
    return value


DACGO_DELAY = [0.9e-9, 0.8e-9, 1.3e-9, 0.7e-9, 0.9e-9, 0.8e-9, 0.9e-9]


def conversion(code=0b10110101, alpha=0.9, t_conv=52e-9, held=0.0123, eval_time=1.0e-9):
    """Waveforms of one conversion whose figures are known by construction."""
    time = np.arange(0, 113.5e-9, 5e-12)
    t_samp, t_samp_d = 12.55e-9, 12.9e-9
    bits = [(code >> (7 - index)) & 1 for index in range(8)]
    lsb = 2 * alpha * (VREFP - VREFN) / 256
    t_done = t_samp + t_conv
    first = 16e-9
    step = (t_done - 0.6e-9 - eval_time - first) / 7
    rises = [first + index * step for index in range(8)]
    falls = [rise + eval_time for rise in rises]
    ready = [fall + 0.5e-9 for fall in falls]

    wave = {"time": time}
    wave["v(samp)"] = logic(time, [t_samp, 100.05e-9, 112.55e-9], True)
    wave["v(xdut.samp_d)"] = logic(time, [t_samp_d, 100.4e-9], True)
    wave["v(xdut.clk)"] = logic(time, sorted(rises + falls), False)
    wave["v(xdut.rdy)"] = logic(time, sorted(rises + ready), True)
    wave["v(xdut.valid)"] = logic(time, sorted([f - 0.1e-9 for f in falls] + [f + 0.2e-9 for f in falls]), False)
    wave["v(done)"] = logic(time, [t_done, 100.5e-9], False)

    # dacgo toggles once for each of the first seven decisions
    wave["v(xdut.dacgo)"] = logic(time, [strobe + DACGO_DELAY[index] for index, strobe in enumerate(ready[:7])],
                                  False)

    # latch outputs follow each decision 0.2 ns after its clk rise
    outp_toggles, outn_toggles, state = [], [], 0
    for bit, rise in zip(bits, rises):
        if bit != state:
            outp_toggles.append(rise + 0.2e-9)
            outn_toggles.append(rise + 0.2e-9)
            state = bit
    wave["v(xdut.outp)"] = logic(time, outp_toggles, False)
    wave["v(xdut.outn)"] = logic(time, outn_toggles, True)

    # top plates: held value, bottom-plate step, then one raise per decision
    cm = 0.9 - alpha * (VREFP - VREFN)
    topp = np.where(time < t_samp_d + 0.1e-9, 0.9 + held / 2, cm + held / 2)
    topn = np.where(time < t_samp_d + 0.1e-9, 0.9 - held / 2, cm - held / 2)
    for cycle in range(1, 8):
        weight = (1 << (7 - cycle)) * lsb
        when = ready[cycle - 1] + 0.3e-9
        if bits[cycle - 1]:
            topn = topn + np.where(time > when, weight, 0.0)
        else:
            topp = topp + np.where(time > when, weight, 0.0)
    wave["v(xdut.topp)"] = topp
    wave["v(xdut.topn)"] = topn
    wave["v(vrefp)"] = np.full_like(time, VREFP)
    wave["v(vrefn)"] = np.full_like(time, VREFN)
    for index, bit in enumerate(bits):
        wave[f"v(d{7 - index})"] = logic(time, [t_done - 0.1e-9] if bit else [], False)
    return wave


def write_table(path, wave, names):
    columns = ["time"] + names
    table = np.column_stack([wave[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
