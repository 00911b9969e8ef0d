import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import ladder_design
from model.licq_model import Ladder, Loop

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
RIN = 10e3
SOURCE = 500.0
COMPARATOR_SLOPE = 10e6  # V/s, the slope at which the jitter estimate is quoted


class FitError(Exception):
    """A block run is missing, unreadable or does not fit."""


# READING
def figures(text):
    """{name: value} from the 'name = number' lines of an ngspice log, the last of each name."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FitError(f"the block run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def read_ac(path):
    """(frequency, {name: complex array}) from wrdata of complex vectors with one frequency column."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path} holds no response")
    names = lines[0].split()
    if names[0].lower() != "frequency":
        raise FitError(f"{path}: the first column must be frequency, not {names[0]!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a row is not numbers") from None
    # Each complex vector is named twice, over its real and its imaginary column.
    vectors = names[1::2]
    if names[2::2] != vectors or table.ndim != 2 or table.shape[1] != len(names):
        raise FitError(f"{path}: the header {' '.join(names[:5])} does not name a real and an imaginary column for each vector")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds a value that is not finite")
    response = {name.lower(): table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(vectors)}
    return table[:, 0], response


# LADDERS
def drawn_ladder():
    g_num, g_den, f_num = ladder_design.tustin_lowpass()
    a, b = ladder_design.real_poles(math.sqrt(g_den[0]), ladder_design.DAMPING)
    parts = ladder_design.ladder(a, b, f_num[2])
    return Ladder(parts["R1"], parts["R3"], parts["C1"], parts["C2"]), parts["RG"]


def admittance(ladder, frequency):
    return np.ravel(ladder.state_space().frequency_response(2 * np.pi * frequency).frdata)


def fit_ladder(frequency, measured, drawn, starts=((1.0, 1.0), (0.6, 1.6))):
    """One R scale and one C scale on the drawn values, from two starting points that must agree."""
    def error(logs):
        model = admittance(drawn.scaled(*np.exp(logs)), frequency)
        relative = (model - measured) / np.abs(measured)
        return np.concatenate([relative.real, relative.imag])

    results = [least_squares(error, np.log(start), xtol=1e-12, ftol=1e-12) for start in starts]
    scales = [np.exp(result.x) for result in results]
    if not all(result.success for result in results) or not np.allclose(scales[0], scales[1], rtol=1e-3):
        raise FitError(f"the ladder fit ends at R, C scales {scales[0]} and {scales[1]} from two starting points")
    residual = float(np.sqrt(np.mean(results[0].fun ** 2)))
    return scales[0], residual


def fit_pole(frequency, measured, limit):
    """K / (1 + s/wp) on the points up to limit."""
    keep = frequency <= limit
    s = 2j * np.pi * frequency[keep]

    def error(values):
        gain, log_pole = values
        relative = (gain / (1 + s / np.exp(log_pole)) - measured[keep]) / np.abs(measured[keep])
        return np.concatenate([relative.real, relative.imag])

    start = [abs(measured[0]), np.log(2 * np.pi * frequency[np.argmin(np.abs(np.abs(measured) - abs(measured[0]) / math.sqrt(2)))])]
    result = least_squares(error, start)
    if not result.success:
        raise FitError("the one-pole fit did not converge")
    return float(result.x[0]), float(np.exp(result.x[1])), float(np.sqrt(np.mean(result.fun ** 2)))


# THE LOOP AT ONE CORNER
def loop_from_runs(vdd, ladders_ac, amp_ac, comparator, line, sampler, noise, notes):
    frequency, response = ladders_ac
    drawn, drawn_g = drawn_ladder()
    paths = {"p": "i(vsumn_p)", "pb": "i(vsump_pb)", "pq": "i(vsump_pq)", "pqb": "i(vsumn_pqb)"}
    ladders = {}
    for name, vector in paths.items():
        (r_scale, c_scale), residual = fit_ladder(frequency, response[vector], drawn)
        ladders[name] = drawn.scaled(r_scale, c_scale)
        notes[f"ladder_{name}_r_scale"], notes[f"ladder_{name}_c_scale"], notes[f"ladder_{name}_residual"] = r_scale, c_scale, residual
    low = frequency <= 1e6
    g_paths = {"pq": 1 / float(np.mean(response["i(vsumn_pq)"][low].real)), "pqb": 1 / float(np.mean(response["i(vsump_pqb)"][low].real))}
    notes["g_path_pq_kohm"], notes["g_path_pqb_kohm"] = g_paths["pq"] / 1e3, g_paths["pqb"] / 1e3

    # A(S): CMPP AND CMPN AGAINST THEIR OUTPUTS
    taus = []
    for vector in ("v(cmpp_a)", "v(cmpn_a)"):
        gain, pole, residual = fit_pole(frequency, response[vector], 100e6)
        if abs(gain - 1) > 0.01:
            raise FitError(f"A(s) of {vector} reads a DC gain of {gain:.4f}, not 1")
        taus.append(1 / pole)
    notes["lowpass_mhz"] = 1 / (2 * np.pi * np.mean(taus)) / 1e6

    # SUMMING AMPLIFIER WITH ITS LADDERS
    amp_frequency, amp_response = amp_ac
    amp_gain, amp_pole, amp_residual = fit_pole(amp_frequency, amp_response["out"], 300e6)
    notes["amp_gain"], notes["amp_pole_mhz"], notes["amp_residual"] = amp_gain, amp_pole / 2 / np.pi / 1e6, amp_residual
    input_resistance = RIN * np.mean([ladder.r3 / drawn.r3 for ladder in ladders.values()]) + SOURCE

    # COMPARATOR, DELAYS REFERRED TO ITS TRIP POINTS
    names = ("slope_slow_mv_ns", "slope_mv_ns", "slope_fast_mv_ns")
    slopes = np.array(need(comparator, *names)) * 1e6
    trip_rise, trip_fall = need(comparator, "switch_rise_slow", "switch_fall_slow")
    rise = np.array(need(comparator, "delay_slow_rise_ns", "delay_rise_ns", "delay_fast_rise_ns")) * 1e-9 - trip_rise / slopes
    fall = np.array(need(comparator, "delay_slow_fall_ns", "delay_fall_ns", "delay_fast_fall_ns")) * 1e-9 + trip_fall / slopes
    if not np.all(np.diff(slopes) > 0) or np.any(rise <= 0) or np.any(fall <= 0):
        raise FitError(f"comparator slopes {slopes} or delays {rise}, {fall} are not ordered and positive")

    # DELAY LINE AND SAMPLER
    codes = np.array([0, 16, 31])
    line_rise = np.array(need(line, *(f"delay_code{code}_rise_ns" for code in codes))) * 1e-9
    line_fall = np.array(need(line, *(f"delay_code{code}_fall_ns" for code in codes))) * 1e-9
    sampler_delays = dict(zip(("pq_rise", "pq_fall", "pqb_rise", "pqb_fall"),
                              np.array(need(sampler, "pq_rise_ns", "pq_fall_ns", "pqb_rise_ns", "pqb_fall_ns")) * 1e-9))

    # NOISE AT THE TRIP POINT
    # RV-13: a servo that leaves dec away from its trip level voids the estimate.
    dec_error, gain_dec, onoise_uv = need(noise, "dec_error_v", "gain_dec", "onoise_uv")
    if abs(dec_error) > 0.2:
        raise FitError(f"dec sits {dec_error:.3f} V from its trip level after the servo, more than 0.2 V")
    input_noise = onoise_uv * 1e-6 / gain_dec
    notes["comparator_noise_uv"] = input_noise * 1e6
    notes["jitter_estimate_ps"] = input_noise / COMPARATOR_SLOPE * 1e12

    return Loop(vdd=vdd, input_resistance=input_resistance, amp_gain=amp_gain, amp_pole=amp_pole, ladders=ladders,
                g_paths=g_paths, lowpass=tuple(taus), comparator_slopes=slopes, comparator_rise=rise, comparator_fall=fall,
                trip_rise=trip_rise, trip_fall=trip_fall, line_codes=codes, line_rise=line_rise, line_fall=line_fall,
                sampler=sampler_delays, input_noise=input_noise, notes=notes)
