import numpy as np
import pytest

from model import licq_model as lm
from model.spectrum import rising_frequency


def loop():
    ladder = lm.Ladder(11.25e3, 56.25e3, 0.994e-12, 0.199e-12)
    return lm.Loop(vdd=1.8, input_resistance=10.5e3, amp_gain=0.75, amp_pole=2 * np.pi * 350e6,
                   ladders={name: ladder for name in ("p", "pb", "pq", "pqb")}, g_paths={"pq": 45e3, "pqb": 45e3},
                   lowpass=(42.6e-9, 42.6e-9), comparator_slopes=np.array([2.5e6, 10e6, 17.5e6]),
                   comparator_rise=np.array([0.60e-9, 0.52e-9, 0.49e-9]), comparator_fall=np.array([0.56e-9, 0.49e-9, 0.45e-9]),
                   trip_rise=0.3e-3, trip_fall=0.1e-3, line_codes=np.array([0, 16, 31]),
                   line_rise=np.array([0.67e-9, 1.27e-9, 1.84e-9]), line_fall=np.array([0.69e-9, 1.30e-9, 1.87e-9]),
                   sampler={"pq_rise": 0.52e-9, "pq_fall": 0.52e-9, "pqb_rise": 0.57e-9, "pqb_fall": 0.56e-9})


def test_ladder_has_a_double_zero_and_ends_in_r3():
    ladder = lm.Ladder(11.25e3, 56.25e3, 0.994e-12, 0.199e-12).state_space()
    low, tenfold, high = np.ravel(ladder.frequency_response(2 * np.pi * np.array([1e3, 1e4, 1e12])).frdata)
    assert abs(tenfold / low) == pytest.approx(100, rel=0.01)
    assert high == pytest.approx(1 / 56.25e3, rel=1e-3)


def test_bitstream_mean_follows_a_dc_input():
    # RG / Rin x 0.4 V / vdd = 45 / 10.5 x 0.4 / 1.8 = 0.952 with a perfect summing loop. The
    # triangle's overshoot past the trip points differs between the two slopes, so the loop
    # gives a few percent less.
    model = loop()
    means = {}
    for level in (0.5, -0.5):
        bits, _ = lm.simulate(model, [lm.no_mismatch(model)], 16, 0.0, 0.0, 4000, seed=1, settle_slots=800, offset=level)
        means[level] = (2.0 * bits[0] - 1.0).mean()
    assert 0.9 * 0.952 * 0.5 < means[0.5] < 0.952 * 0.5
    assert means[-0.5] == pytest.approx(-means[0.5], abs=0.01)


def test_limit_cycle_slows_with_the_delay_line():
    model = loop()
    fast, _ = lm.simulate(model, [lm.no_mismatch(model)], 0, 0.0, 0.0, 4000, seed=1, settle_slots=800)
    slow, _ = lm.simulate(model, [lm.no_mismatch(model)], 31, 0.0, 0.0, 4000, seed=1, settle_slots=800)
    assert rising_frequency(fast[0], 4e9) > 1.2 * rising_frequency(slow[0], 4e9)
