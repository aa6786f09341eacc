# ==============================================================================
# spectrum.py -- coherent sine tests and SNDR
# ==============================================================================

import math

import numpy as np


def coherent_frequency(target, sample_rate, points):
    """Input frequency near target with an odd number of cycles in the record.

    An odd cycle count is prime to a power-of-two record, so every sample
    lands on a new phase. A frequency above Nyquist keeps its own cycle count
    and folds in the spectrum.
    """
    cycles = int(round(target / sample_rate * points))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * sample_rate / points, cycles


def signal_bin(cycles, points):
    """FFT bin of a tone of the given cycle count, folded into 0..points/2."""
    folded = cycles % points
    return min(folded, points - folded)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the tone's bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 16 or points & (points - 1):
        raise ValueError(f"a coherent record needs a power-of-two length, not {points}")
    if math.gcd(int(cycles), points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    tone = signal_bin(int(cycles), points)
    signal = spectrum[tone]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no tone or no error, so SNDR is undefined")
    return 10.0 * math.log10(signal / rest)


def spectrum_dbfs(codes, bits=8):
    """Power spectrum in dB relative to a full-scale sine, bins 0..points/2."""
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2.0 / points
    full = 2 ** bits / 2.0
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.maximum(amplitude, 1e-12) / full)
