from pathlib import Path

import numpy as np
import pytest

from model.fit import FitError, admittance, drawn_ladder, figures, fit_ladder, fit_pole, need, read_ac

CASES = Path(__file__).parent / "cases"


# LOG FIGURES
def test_figures_from_a_log():
    log = """delay_ns = 5.1e-01
t_rise              =  4.500000e-10 targ=  7.1e-08 trig=  7.0e-08
Error: something else = 3
servo_mv = 0.15
servo_mv = -0.25
"""
    found = figures(log)
    assert found["delay_ns"] == pytest.approx(0.51)
    assert found["t_rise"] == pytest.approx(4.5e-10)
    assert found["servo_mv"] == pytest.approx(-0.25)
    assert "error" not in found


def test_need_refuses_a_missing_or_nan_figure():
    with pytest.raises(FitError):
        need({"delay_ns": 0.5}, "delay_ns", "delay_fall_ns")
    with pytest.raises(FitError):
        need({"delay_ns": float("nan")}, "delay_ns")


# AC DATA
def test_read_ac_pairs_real_and_imaginary():
    frequency, response = read_ac(CASES / "model_ac.data")
    assert frequency[0] == pytest.approx(1e5)
    assert response["i(vsumn_p)"][0] == pytest.approx(-8.7573116596e-10 + 1.3545625674e-11j)
    assert response["v(cmpp_a)"][1] == pytest.approx(9.9886663120e-01 - 3.3645552456e-02j)


@pytest.mark.parametrize("name", ["model_ac_garbled.data", "model_ac_real_only.data", "no_such_file.data"])
def test_read_ac_refuses_bad_files(name):
    with pytest.raises(FitError):
        read_ac(CASES / name)


# FITS
FREQUENCY = np.logspace(5, 9, 41)


@pytest.mark.parametrize("scales", [(1.12, 0.93), (1.0, 2.0)])
def test_ladder_fit_recovers_its_scales(scales):
    drawn, _ = drawn_ladder()
    measured = admittance(drawn.scaled(*scales), FREQUENCY)
    (r_scale, c_scale), residual = fit_ladder(FREQUENCY, measured, drawn)
    assert r_scale == pytest.approx(scales[0], rel=1e-5)
    assert c_scale == pytest.approx(scales[1], rel=1e-5)
    assert residual < 1e-6


def test_pole_fit():
    s = 2j * np.pi * FREQUENCY
    gain, pole, residual = fit_pole(FREQUENCY, 0.75 / (1 + s / (2 * np.pi * 400e6)), 1e9)
    assert gain == pytest.approx(0.75, rel=1e-6)
    assert pole == pytest.approx(2 * np.pi * 400e6, rel=1e-6)
