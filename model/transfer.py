# ==============================================================================
# transfer.py -- ideal transfer of the slice
# ==============================================================================

import math

BITS = 8
CODES = 1 << BITS


def full_scale(alpha, vrefp, vrefn):
    """Differential full scale (V peak to peak) of a DAC with attenuation alpha."""
    return 2.0 * alpha * (vrefp - vrefn)


def ideal_code(vin, fs):
    """Offset-binary code of a differential input: floor(128 + 256 vin / FS)."""
    if fs <= 0:
        raise ValueError("full scale must be positive")
    code = math.floor(CODES / 2 + CODES * vin / fs)
    return min(max(code, 0), CODES - 1)


def code_of_bits(bits):
    """Code from bits given MSB first."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} bits, expected {BITS}")
    code = 0
    for bit in bits:
        code = (code << 1) | int(bool(bit))
    return code
