import pytest

from hiplux import sar

LSB = 8.0


def detectors(taps, base=0.0, lsb=LSB, offset=0.0):
    """A compare callback for ideal detectors whose trigger is base + code * lsb - offset."""
    calls = []

    def compare(trial):
        calls.append(trial)
        return [tap > base + code * lsb - offset for tap, code in zip(taps, trial)]

    return compare, calls


def test_finds_the_highest_code_below_the_tap():
    for tap in (1.0, 9.0, 17.5, 63.0, 65.0, 119.0):
        compare, _ = detectors([tap])
        assert sar.search(compare, 1) == (int(tap // LSB),)


def test_half_lsb_offset_rounds_to_the_nearest_code():
    compare, _ = detectors([13.0, 11.0, 3.0, 99.0], offset=LSB / 2)
    assert sar.search(compare, 4) == (2, 1, 0, 12)


def test_codes_saturate_at_both_ends():
    compare, _ = detectors([-50.0, 500.0])
    assert sar.search(compare, 2) == (0, 15)


def test_most_significant_bit_first():
    compare, calls = detectors([500.0, -50.0])
    sar.search(compare, 2)
    assert calls == [(8, 8), (12, 4), (14, 2), (15, 1)]


def test_channels_are_independent_in_either_order():
    compare, _ = detectors([20.0, 100.0])
    assert sar.search(compare, 2) == (2, 12)
    compare, _ = detectors([100.0, 20.0])
    assert sar.search(compare, 2) == (12, 2)


def test_width_sets_the_range():
    compare, _ = detectors([1000.0])
    assert sar.search(compare, 1, width=6) == (63,)


def test_a_short_answer_fails():
    with pytest.raises(ValueError):
        sar.search(lambda trial: [True], 2)


def test_no_channel_fails():
    with pytest.raises(ValueError):
        sar.search(lambda trial: [], 0)
