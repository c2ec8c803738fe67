# ------------------------------------------------------------------
# test_codes.py   Gray decoding, sampling and ramp figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from plaquant import codes as cd

# Gray code of each binary value 0 ... 15, written out (b xor b >> 1)
GRAY = [0b0000, 0b0001, 0b0011, 0b0010, 0b0110, 0b0111, 0b0101, 0b0100,
        0b1100, 0b1101, 0b1111, 0b1110, 0b1010, 0b1011, 0b1001, 0b1000]


def test_gray_decode_every_code():
    assert [cd.gray_to_binary(g) for g in GRAY] == list(range(16))
    assert list(cd.gray_to_binary(np.array(GRAY))) == list(range(16))


def test_gray_decode_is_not_the_identity_or_reversed_bits():
    # row 10 of the encoder is Gray 1111; Gray 1000 is code 15
    assert cd.gray_to_binary(0b1111) == 10
    assert cd.gray_to_binary(0b1000) == 15
    assert cd.gray_to_binary(0b0001) == 1


def test_negative_gray_raises():
    with pytest.raises(cd.CodeError):
        cd.gray_to_binary(-1)


def clock(t, period, high, t_first, vdd=1.8, edge=50e-12):
    """A trapezoidal clock: rises at t_first + k period, high for `high` seconds."""
    phase = np.mod(t - t_first, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return vdd * (up - down)


def test_rising_edges_found_at_50_percent():
    t = np.linspace(0, 40e-9, 40001)
    v = clock(t, 10e-9, 3e-9, 2e-9)
    edges = cd.rising_edges(t, v, 0.9)
    assert np.allclose(edges, 2e-9 + 25e-12 + 10e-9 * np.arange(4), atol=1e-13)


def test_sampling_phase_follows_the_rising_edge_not_the_falling():
    # 30 % duty: an instant taken after the falling edge would land 7 ns off
    t = np.linspace(0, 50e-9, 50001)
    v = clock(t, 10e-9, 3e-9, 1e-9)
    edges, instants = cd.sample_instants(t, v, 1.8, 0.75)
    assert np.allclose(instants - edges, 7.5e-9, atol=1e-12)
    assert np.allclose(edges[0], 1e-9 + 25e-12, atol=1e-13)


def test_sample_instants_outside_the_cycle_raise():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(cd.CodeError):
        cd.sample_instants(t, clock(t, 10e-9, 5e-9, 1e-9), 1.8, 1.2)


def test_no_clock_raises():
    t = np.linspace(0, 50e-9, 501)
    with pytest.raises(cd.CodeError):
        cd.sample_instants(t, np.zeros_like(t), 1.8, 0.75)


def bits_of(gray_codes, t, instants, vdd=1.8):
    """dout waveforms holding gray_codes[k] around instants[k] (steps half-way between instants)."""
    cuts = (instants[1:] + instants[:-1]) / 2
    index = np.searchsorted(cuts, t)
    g = np.asarray(gray_codes)[np.clip(index, 0, len(gray_codes) - 1)]
    return [vdd * ((g >> j) & 1).astype(float) for j in range(4)]


def test_dout_codes_decode_the_bits_lsb_first():
    t = np.linspace(0, 100e-9, 10001)
    instants = 5e-9 + 10e-9 * np.arange(10)
    wanted = np.array([0, 1, 2, 3, 7, 8, 9, 10, 14, 15])
    gray = [GRAY[c] for c in wanted]
    codes, undecided = cd.dout_codes(t, bits_of(gray, t, instants), 1.8, instants)
    assert list(codes) == list(wanted)
    assert not undecided.any()
    # the same bits read MSB first would give other codes
    reversed_codes, _ = cd.dout_codes(t, bits_of(gray, t, instants)[::-1], 1.8, instants)
    assert list(reversed_codes) != list(wanted)


def test_a_bit_at_mid_swing_is_undecided():
    t = np.linspace(0, 100e-9, 10001)
    instants = 5e-9 + 10e-9 * np.arange(10)
    bits = bits_of([GRAY[5]] * 10, t, instants)
    bits[2] = np.where(np.abs(t - instants[4]) < 1e-9, 0.9, bits[2])
    _, undecided = cd.dout_codes(t, bits, 1.8, instants)
    assert list(np.nonzero(undecided)[0]) == [4]


def test_dout_codes_refuse_three_bits_and_instants_outside():
    t = np.linspace(0, 100e-9, 1001)
    bits = [np.zeros_like(t)] * 4
    with pytest.raises(cd.CodeError):
        cd.dout_codes(t, bits[:3], 1.8, [5e-9])
    with pytest.raises(cd.CodeError):
        cd.dout_codes(t, bits, 1.8, [150e-9])


def test_garbled_waveforms_raise():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(cd.CodeError):
        cd.rising_edges(t[::-1], t, 0.5)          # time runs backwards
    with pytest.raises(cd.CodeError):
        cd.rising_edges(t, np.full(11, np.nan), 0.5)
    with pytest.raises(cd.CodeError):
        cd.rising_edges(t, t[:5], 0.5)


def test_order_errors_of_a_clean_ramp_is_zero():
    assert cd.order_errors([0, 0, 1, 1, 2, 3, 3, 4]) == 0


def test_order_errors_count_a_fall_and_a_jump_of_two():
    assert cd.order_errors([0, 1, 3, 3, 4]) == 1        # 1 -> 3 skips a code
    assert cd.order_errors([0, 1, 2, 1, 2]) == 1        # 2 -> 1 falls (then 1 -> 2 is in order)
    assert cd.order_errors([5, 4, 3]) == 2
    assert cd.order_errors([3, 4, 5]) == 0              # the same codes in rising order


def test_sparkle_to_zero_counts_twice():
    # a full-scale sparkle: 7 -> 0 falls, 0 -> 8 jumps
    assert cd.order_errors([6, 7, 0, 8, 8]) == 2


def test_undecided_conversions_count_as_errors():
    assert cd.order_errors([0, 1, 1, 2], undecided=[False, False, True, False]) == 1
    with pytest.raises(cd.CodeError):
        cd.order_errors([0, 1], undecided=[False])


def test_missing_codes():
    assert cd.missing_codes(list(range(16))) == 0
    assert cd.missing_codes([c for c in range(16) if c not in (3, 12)]) == 2
    assert cd.missing_codes([0] * 10) == 15


def test_codes_out_of_range_or_empty_raise():
    with pytest.raises(cd.CodeError):
        cd.missing_codes([])
    with pytest.raises(cd.CodeError):
        cd.order_errors([0, 16])
    with pytest.raises(cd.CodeError):
        cd.missing_codes([0.5, 1])


def test_transitions_lie_between_the_last_conversion_below_and_the_first_at_or_above():
    codes = [0, 0, 1, 1, 3, 3]
    vin = [0.70, 0.75, 0.80, 0.85, 0.90, 0.95]
    found = cd.transitions(codes, vin)
    assert found == pytest.approx({1: 0.775, 2: 0.875, 3: 0.875})


def test_a_code_the_record_starts_at_is_not_a_transition():
    assert cd.transitions([2, 2, 3], [0.9, 0.91, 0.92]) == pytest.approx({3: 0.915})


def test_worst_transition_error_keeps_its_sign_in_both_orders():
    lsb, vrefl = 0.05, 0.75
    first = {1: 0.80 + 0.003, 2: 0.85 - 0.005}
    err, k = cd.worst_transition_error(first, vrefl, lsb)
    assert err == pytest.approx(-0.005) and k == 2
    second = {1: 0.80 + 0.005, 2: 0.85 - 0.003}
    err, k = cd.worst_transition_error(second, vrefl, lsb)
    assert err == pytest.approx(0.005) and k == 1


def test_worst_transition_error_of_nothing_raises():
    with pytest.raises(cd.CodeError):
        cd.worst_transition_error({}, 0.75, 0.05)


def test_edge_durations_tell_rise_from_fall():
    # rises over 100 ps, falls over 40 ps (linear): 10-90 % is 80 ps and 32 ps
    t = np.linspace(0, 40e-9, 400001)
    phase = np.mod(t - 1e-9, 10e-9)
    v = 1.8 * (np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 5e-9) / 40e-12, 0, 1))
    rises, falls = cd.edge_durations(t, v, 1.8)
    assert np.allclose(rises, 80e-12, atol=0.2e-12)
    assert np.allclose(falls, 32e-12, atol=0.2e-12)


def test_edge_durations_of_a_flat_line_raise():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(cd.CodeError):
        cd.edge_durations(t, np.zeros_like(t), 1.8)


def test_skew_is_latest_less_earliest_in_either_order():
    t = np.linspace(0, 30e-9, 300001)

    def copy(delay):
        phase = np.mod(t - 1e-9 - delay, 10e-9)
        return 1.8 * (np.clip(phase / 50e-12, 0, 1) - np.clip((phase - 5e-9) / 50e-12, 0, 1))
    a, b, c = copy(0), copy(7e-12), copy(3e-12)
    assert np.allclose(cd.skew(t, [a, b, c], 1.8), 7e-12, atol=0.3e-12)
    assert np.allclose(cd.skew(t, [b, c, a], 1.8, rising=False), 7e-12, atol=0.3e-12)
    with pytest.raises(cd.CodeError):
        cd.skew(t, [a, np.zeros_like(t)], 1.8)
