# ------------------------------------------------------------------
# test_spectrum.py   SNDR of a coherent record
# ------------------------------------------------------------------

import numpy as np
import pytest

from plaquant import spectrum as sp

N = 128
n = np.arange(N)


def tone(amplitude, k, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * n / N + phase)


def test_two_tones_give_their_amplitude_ratio():
    # a 1 % spur is 40 dB down: a power ratio taken as an amplitude ratio would give 20 dB
    x = tone(1.0, 13) + tone(0.01, 40)
    assert sp.sndr_db(x, 13) == pytest.approx(40.0, abs=1e-9)


def test_a_tenth_is_20_db_and_dc_does_not_count():
    x = 7.5 + tone(2.0, 13) + tone(0.2, 3)
    assert sp.sndr_db(x, 13) == pytest.approx(20.0, abs=1e-9)


def test_the_signal_bin_is_the_one_asked_for():
    x = tone(1.0, 13) + tone(0.1, 40)
    assert sp.sndr_db(x, 40) == pytest.approx(-20.0, abs=1e-9)


def test_nyquist_bin_counts_once():
    # +-a at Nyquist has a mean square of a^2; the signal's is A^2 / 2
    x = tone(1.0, 13) + 0.1 * (-1.0) ** n
    assert sp.sndr_db(x, 13) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1e-9)


def test_ideal_4_bit_quantiser_near_the_textbook_figure():
    # -0.5 dBFS into an ideal 4-bit mid-rise quantiser: 6.02 x 4 + 1.76 - 0.5 = 25.3 dB for white error
    full = 0.4
    x = 1.15 + full * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 13 * n / N + 0.1)
    codes = np.clip(np.floor((x - 0.75) / 0.05), 0, 15)
    assert 24.0 < sp.sndr_db(codes, 13) < 27.0


def test_garbled_records_raise():
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(np.ones(4), 1)
    x = tone(1.0, 13)
    x[5] = np.nan
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(x, 13)
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(tone(1.0, 13), 0)
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(tone(1.0, 13), 64)
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(tone(1.0, 13), 13)       # a pure tone is no converter output


def test_a_stuck_output_raises():
    with pytest.raises(sp.SpectrumError):
        sp.sndr_db(np.full(N, 8.0), 13)
