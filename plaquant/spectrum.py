# ------------------------------------------------------------------
# spectrum.py   SNDR of a coherent record
# ------------------------------------------------------------------

import numpy as np


class SpectrumError(ValueError):
    """A record that can't be measured."""


# A tone of exactly k cycles in N samples falls in bin k alone, so no window and no leakage bins.
def one_sided_power(x):
    """Mean-square share of each bin 0 ... N/2 of a real record (DC included, not removed)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise SpectrumError(f"a record of {x.size} samples is too short")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a value that is not a finite number")
    n = x.size
    p = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    p[1:] *= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0  # the Nyquist bin has no mirror
    return p


def sndr_db(x, signal_bin):
    """10 log10(signal power / power of every other bin but DC) of a coherent record."""
    x = np.asarray(x, dtype=float)
    p = one_sided_power(x)
    if not (isinstance(signal_bin, (int, np.integer)) and 0 < signal_bin < p.size - (x.size % 2 == 0)):
        raise SpectrumError(f"signal bin {signal_bin} is not between DC and Nyquist of {x.size} samples")
    signal = p[signal_bin]
    rest = p[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError("no signal in its bin")
    if rest <= 0:
        raise SpectrumError("no noise or distortion at all: the record is not a converter's output")
    return float(10.0 * np.log10(signal / rest))
