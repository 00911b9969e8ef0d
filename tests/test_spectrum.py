import numpy as np
import pytest

from model.spectrum import SpectrumError, rising_frequency, sndr_db, worst_sndr_db

RATE = 4e9
N = 65536


def tones(*pairs):
    n = np.arange(N)
    return sum(amplitude * np.sin(2 * np.pi * bin_ * n / N + 0.3) for bin_, amplitude in pairs)


# SNDR
def test_sndr_of_known_tones():
    # 0.5 on bin 9 against two 1e-5 tones in band: 10 log10(0.125 / 1e-10)
    record = tones((9, 0.5), (20, 1e-5), (25, 1e-5))
    assert sndr_db(record, RATE, 9, 2e6) == pytest.approx(90.97, abs=0.05)


def test_sndr_follows_amplitude():
    weak = tones((9, 0.25), (20, 1e-5), (25, 1e-5))
    assert sndr_db(weak, RATE, 9, 2e6) == pytest.approx(90.97 - 6.02, abs=0.05)


def test_hann_window_keeps_out_of_band_tone_out():
    # A rectangular window leaks this tone into the band at about 70 dB.
    record = tones((9, 0.5), (20, 1e-5), (25, 1e-5), (5000.5, 0.5))
    assert sndr_db(record, RATE, 9, 2e6) == pytest.approx(90.97, abs=0.3)


def test_tone_above_band_is_not_noise():
    record = tones((9, 0.5), (20, 1e-5), (25, 1e-5), (40, 1e-2))
    assert sndr_db(record, RATE, 9, 2e6) == pytest.approx(90.97, abs=0.05)


def test_worst_in_both_orders():
    good = tones((9, 0.5), (20, 1e-5))
    bad = tones((9, 0.5), (20, 1e-3))
    for records in ([good, bad], [bad, good]):
        worst, each = worst_sndr_db(np.array(records), RATE, 9, 2e6)
        assert worst == pytest.approx(sndr_db(bad, RATE, 9, 2e6))
        assert worst < each.max() - 30


@pytest.mark.parametrize("record", [np.zeros(10), np.zeros((2, 2, 70)), np.full(N, np.nan)])
def test_sndr_refuses_a_garbled_record(record):
    with pytest.raises(SpectrumError):
        sndr_db(record, RATE, 9, 2e6)


def test_sndr_refuses_a_signal_outside_the_band():
    with pytest.raises(SpectrumError):
        sndr_db(tones((9, 0.5)), RATE, 40, 2e6)


# FREQUENCY
def square(period, high, count):
    return np.tile(np.r_[np.ones(high), np.zeros(period - high)], count)


def test_frequency_of_square_waves():
    assert rising_frequency(square(40, 20, 50), RATE) == pytest.approx(100e6)
    assert rising_frequency(square(41, 30, 50), RATE) == pytest.approx(RATE / 41)


def test_frequency_counts_rising_edges_only():
    # Rising edges every 40 samples, pulses alternately 5 and 35 long: the falling edges
    # span 790 samples over 19 periods and would read 96.2 MHz.
    wave = np.concatenate([square(40, 5, 1), square(40, 35, 1)] * 10)
    assert rising_frequency(wave, RATE) == pytest.approx(100e6)


@pytest.mark.parametrize("record", [np.zeros(100), np.r_[np.zeros(50), np.ones(50)], np.full(100, 0.5), np.zeros(5)])
def test_frequency_refuses_a_garbled_stream(record):
    with pytest.raises(SpectrumError):
        rising_frequency(record, RATE)
