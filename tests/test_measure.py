import math
from pathlib import Path

import numpy as np
import pytest

from licq import measure

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def square(period, duty, stop, delay=0.0, edge=20e-12, step=5e-12):
    """A 0 to VDD square wave rising at delay, delay + period, ..."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    wave = np.clip(np.minimum(phase, duty * period - phase + edge) / edge, 0, 1)
    wave[time < delay] = 0.0
    return time, wave * VDD


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# MEANS OVER WHOLE CYCLES
@pytest.mark.parametrize("duty, expected", [(0.75, 0.5), (0.25, -0.5), (0.5, 0.0)])
def test_bit_mean_of_known_duty(duty, expected):
    time, wave = square(10e-9, duty, 200e-9, delay=3e-9)
    first, last, count = measure.whole_cycles(time, wave, VDD / 2, 80e-9, cycles=4)
    assert count == 4
    assert last - first == pytest.approx(40e-9, rel=1e-3)
    assert measure.bit_mean(time, wave, VDD / 2, first, last) == pytest.approx(expected, abs=2e-3)


def test_window_that_does_not_close():
    time, wave = square(30e-9, 0.5, 200e-9)
    with pytest.raises(measure.WindowNotClosed):
        measure.whole_cycles(time, wave, VDD / 2, 80e-9, cycles=4)
    with pytest.raises(measure.WindowNotClosed):
        measure.whole_cycles(time, wave, VDD / 2, 80e-9, least_span=160e-9)


def test_input_is_read_from_the_pins():
    time = np.linspace(0, 200e-9, 2001)
    data = {"time": time, "inp_pos": np.full_like(time, 1.0), "inn_pos": np.full_like(time, 0.8)}
    assert measure._input(data, "pos", 80e-9, 120e-9) == pytest.approx(0.5)


# TRACKING AND INL
def convert_data(m_neg, m_pos, stop=200e-9):
    datasets = {}
    for name, m, x in (("neg", m_neg, -0.5), ("pos", m_pos, 0.5)):
        time, pq = square(10e-9, (1 + m) / 2, stop, delay=1e-9)
        datasets[name] = {"time": time, f"pq_{name}": pq,
                          f"inp_{name}": np.full_like(time, 0.9 + 0.2 * x), f"inn_{name}": np.full_like(time, 0.9 - 0.2 * x)}
    return datasets


@pytest.mark.parametrize("m_neg, m_pos", [(-0.46, 0.5), (-0.5, 0.46)])
def test_tracking_picks_the_worst_in_either_order(m_neg, m_pos):
    figures = measure.convert(convert_data(m_neg, m_pos), VDD)
    assert figures["tracking_pct"] == pytest.approx(4.0, abs=0.3)


def test_tracking_sees_a_swapped_sign():
    figures = measure.convert(convert_data(0.5, -0.5), VDD)
    assert figures["tracking_pct"] == pytest.approx(100.0, abs=0.5)


def test_inl_of_a_known_bow():
    xs = [-0.75, -0.375, 0.0, 0.375, 0.75]
    bowed = [(x, 0.94 * x + 0.03 * (1 - (x / 0.75) ** 2)) for x in xs]
    assert measure.inl(bowed) == pytest.approx(3.0, abs=1e-9)
    assert measure.inl(list(reversed(bowed))) == pytest.approx(3.0, abs=1e-9)
    assert measure.inl([(x, 0.9 * x + 0.01) for x in xs]) == pytest.approx(0.0, abs=1e-9)


def test_inl_picks_the_worst_in_either_order():
    xs = [-0.75, -0.375, 0.0, 0.375, 0.75]
    low = [(x, x + (0.01 if x == -0.375 else 0.02 if x == 0.375 else 0.0)) for x in xs]
    high = [(x, x + (0.02 if x == -0.375 else 0.01 if x == 0.375 else 0.0)) for x in xs]
    assert measure.inl(low) == pytest.approx(2.0)
    assert measure.inl(high) == pytest.approx(2.0)


def dc_transfer_data(bow):
    xs = {"a": -0.75, "b": -0.375, "c": 0.0, "d": 0.375, "e": 0.75}
    datasets = {}
    for count, (name, x) in enumerate(xs.items()):
        m = x + (bow if name == "c" else 0.0)
        time, pq = square(10e-9, (1 + m) / 2, 300e-9 + count * 1e-9, delay=2e-9 + count * 0.3e-9)
        datasets[name] = {"time": time, f"pq_{name}": pq,
                          f"inp_{name}": np.full_like(time, 0.9 + 0.2 * x), f"inn_{name}": np.full_like(time, 0.9 - 0.2 * x)}
    return datasets


def test_dc_transfer_from_waveforms_on_their_own_grids():
    figures = measure.dc_transfer(dc_transfer_data(0.02), VDD)
    assert figures["inl_pct"] == pytest.approx(2.0, abs=0.15)
    assert figures["x_a"] == pytest.approx(-0.75)
    assert figures["m_e"] == pytest.approx(0.75, abs=0.01)


def test_dc_transfer_main_reads_every_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasurementError):
        measure.main(["dc_transfer"])
    write_points(tmp_path, "dc_transfer", dc_transfer_data(-0.03))
    measure.main(["dc_transfer"])
    assert "inl_pct = 3" in capsys.readouterr().out


# START-UP AND POWER
def pulses(time, rising, high):
    """0 to VDD pulses of width high starting at each rising edge."""
    wave = np.zeros_like(time)
    for edge in rising:
        wave[(time >= edge) & (time < edge + high)] = VDD
    return wave


def startup_record(hold_fall=14e-9):
    time = np.arange(0, 260e-9, 10e-12)
    en = np.where(time > 2e-9, VDD, 0.0)
    hold = np.where(time > hold_fall, 0.0, VDD)
    fast = list(np.arange(3e-9, 13e-9, 5e-9))
    rising = fast + [20e-9, 38e-9, 50e-9] + list(np.arange(60.5e-9, 256e-9, 10e-9))
    pq = np.maximum(pulses(time, fast, 2.5e-9), pulses(time, rising[len(fast):], 5e-9))
    return {"time": time, "en": en, "hold": hold, "pq": pq}


def test_settle_time_ignores_toggling_under_hold():
    data = startup_record()
    settle = measure.settle_time(data["time"], data["pq"], data["hold"], VDD / 2, 2e-9)
    assert settle == pytest.approx(48e-9, abs=20e-12)


def test_settle_time_when_hold_never_falls():
    data = startup_record(hold_fall=300e-9)
    with pytest.raises(measure.WindowNotClosed):
        measure.settle_time(data["time"], data["pq"], data["hold"], VDD / 2, 2e-9)
    assert math.isnan(measure.startup(data, VDD)["settle_ns"])


def test_settle_time_needs_a_running_cycle_at_the_end():
    data = startup_record()
    data["pq"][data["time"] > 200e-9] = 0.0
    with pytest.raises(measure.WindowNotClosed):
        measure.settle_time(data["time"], data["pq"], data["hold"], VDD / 2, 2e-9)


def test_settle_time_needs_four_settled_periods():
    data = startup_record()
    time = data["time"]
    data["pq"] = pulses(time, [20e-9, 60e-9, 100e-9, 140e-9, 170e-9, 195e-9, 215e-9, 230e-9, 240e-9, 248e-9], 3e-9)
    with pytest.raises(measure.WindowNotClosed):
        measure.settle_time(time, data["pq"], data["hold"], VDD / 2, 2e-9)


def test_startup_figures_and_edge_direction():
    time = np.arange(0, 260e-9, 10e-12)
    en = np.where(time > 2e-9, VDD, 0.0)
    hold = np.where(time > 22e-9, 0.0, VDD)
    _, pq = square(10e-9, 0.5, 260e-9, delay=31e-9, step=10e-12)
    figures = measure.startup({"time": time, "en": en, "hold": hold, "pq": pq[: len(time)]}, VDD)
    assert figures["bias_ns"] == pytest.approx(20.0, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(29.0, abs=0.05)


def test_power_sign_and_scale():
    time, pq = square(10e-9, 0.5, 230e-9, delay=1e-9)
    current = np.full_like(time, -1e-3)
    figures = measure.power({"time": time, "pq": pq, "i_vddq": current}, VDD)
    assert figures["power_mw"] == pytest.approx(1.8)
    assert figures["cycle_mhz"] == pytest.approx(100.0, rel=1e-3)


# BROKEN INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_data(tmp_path / "absent.data")


@pytest.mark.parametrize("case", ["garbled.data", "short_row.data", "no_header.data"])
def test_garbled_files_fail(case):
    with pytest.raises(measure.MeasurementError):
        measure.read_data(CASES / case)


def test_missing_vector_fails():
    time, pq = square(10e-9, 0.5, 200e-9)
    with pytest.raises(measure.MeasurementError):
        measure.convert({"neg": {"time": time, "pq_neg": pq}}, VDD)


def write_points(folder, bench, datasets):
    for name, data in datasets.items():
        write(folder / f"{bench}_{name}.data", {"time": data["time"], **{f"v({key})": value for key, value in data.items() if key != "time"}})


def test_main_prints_figures_and_nan(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasurementError):
        measure.main(["convert"])
    write_points(tmp_path, "convert", convert_data(-0.5, 0.48))
    measure.main(["convert"])
    assert "tracking_pct = 2" in capsys.readouterr().out

    write_points(tmp_path, "convert", convert_data(-0.5, 0.48, stop=100e-9))
    measure.main(["convert"])
    assert math.isnan(float(capsys.readouterr().out.split("=")[1]))


# TRIM SEARCH
def trim_data(untrimmed_period, final_period, t_change=400e-9, t_done=900e-9, stop=1.35e-6):
    time = np.arange(0, stop, 10e-12)
    en = np.where(time > 2e-9, VDD, 0.0)
    phase = np.zeros_like(time)
    period = np.where(time < t_change, untrimmed_period, np.where(time < t_done, 10e-9, final_period))
    phase[1:] = np.cumsum(np.diff(time) / period[1:])
    pq = np.where((time > 30e-9) & (np.mod(phase, 1.0) < 0.5), VDD, 0.0)
    code = np.where(time < t_change, 16, np.where(time < t_done, 24, 20))
    data = {"time": time, "en": en, "pq": pq, "done": np.where(time > t_done, VDD, 0.0), "error": np.zeros_like(time)}
    for bit in range(5):
        data[f"trim{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return data


def test_trim_figures():
    figures = measure.trim(trim_data(1 / 80e6, 1 / 101e6), VDD)
    assert figures["search_us"] == pytest.approx(0.898, abs=1e-3)
    assert figures["freq_mhz"] == pytest.approx(101.0, abs=0.1)
    assert figures["untrimmed_mhz"] == pytest.approx(80.0, abs=0.5)
    assert figures["untrimmed_error_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["final_code"] == 20


def test_trim_untrimmed_error_is_a_distance_either_side():
    assert measure.trim(trim_data(1 / 120e6, 1e-8), VDD)["untrimmed_error_pct"] == pytest.approx(20.0, abs=0.6)


def test_trim_without_done_gives_no_figures():
    data = trim_data(1 / 80e6, 1e-8)
    data["done"] = np.zeros_like(data["time"])
    figures = measure.trim(data, VDD)
    assert math.isnan(figures["search_us"]) and math.isnan(figures["freq_mhz"])


def test_trim_done_too_late_for_the_frequency_window():
    figures = measure.trim(trim_data(1 / 80e6, 1e-8, t_done=1.3e-6), VDD)
    assert figures["search_us"] == pytest.approx(1.298, abs=1e-3)
    assert math.isnan(figures["freq_mhz"])
    assert figures["untrimmed_error_pct"] == pytest.approx(20.0, abs=0.5)


# FREQUENCY AT EACH TRIM CODE
def code_steps(steps, skew=0.1e-9, blip=None, step=10e-12):
    """A trim run holding each (code, period, end) in turn, the five pins switching skew apart."""
    stop = steps[-1][2]
    time = np.arange(0, stop, step)
    period = np.full_like(time, steps[0][1])
    start = 0.0
    code_at = []
    for code, cycle, end in steps:
        period[(time >= start) & (time < end)] = cycle
        code_at.append((start, code))
        start = end
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(np.diff(time) / period[1:])
    pq = np.where((time > 30e-9) & (np.mod(phase, 1.0) < 0.5), VDD, 0.0)
    data = {"time": time, "en": np.where(time > 2e-9, VDD, 0.0), "pq": pq}
    for bit in range(5):
        pin = np.zeros_like(time)
        for start, code in code_at:
            pin[time >= start + bit * skew] = VDD * ((code >> bit) & 1)
        data[f"trim{bit}"] = pin
    if blip:
        data["trim0"][(time >= blip) & (time < blip + 1e-9)] = VDD
    return data


SEARCH = [(16, 12.5e-9, 300e-9), (24, 11e-9, 520e-9), (20, 10e-9, 760e-9)]


def test_code_frequencies_of_known_steps():
    steps = measure.code_frequencies(code_steps(SEARCH), VDD)
    assert [step[0] for step in steps] == [16, 24, 20]
    for (code, first, last, cycles, frequency), expected in zip(steps, (80e6, 1 / 11e-9, 100e6)):
        assert frequency == pytest.approx(expected, rel=2e-3)
        assert cycles >= 8
    assert steps[0][1] > 2e-9 + 30e-9 + 8 * 12.5e-9


def test_code_frequencies_pass_over_codes_between_steps_and_blips():
    steps = measure.code_frequencies(code_steps(SEARCH, skew=0.3e-9, blip=600e-9), VDD)
    assert [step[0] for step in steps] == [16, 24, 20]
    assert steps[-1][4] == pytest.approx(100e6, rel=2e-3)


def test_code_frequencies_keep_a_code_held_twice():
    steps = measure.code_frequencies(code_steps(SEARCH + [(24, 11e-9, 1000e-9)]), VDD)
    assert [step[0] for step in steps] == [16, 24, 20, 24]
    assert steps[1][4] == pytest.approx(steps[3][4], rel=2e-3)


def test_code_frequencies_need_enough_cycles_at_each_code():
    with pytest.raises(measure.WindowNotClosed):
        measure.code_frequencies(code_steps([(16, 12.5e-9, 300e-9), (24, 11e-9, 380e-9), (20, 10e-9, 600e-9)]), VDD)


def test_code_frequencies_need_pq():
    data = code_steps(SEARCH)
    del data["pq"]
    with pytest.raises(measure.MeasurementError):
        measure.code_frequencies(data, VDD)


def test_end_point_line_in_either_order():
    pairs = [(-0.7, -0.65), (0.0, 0.01), (0.7, 0.63)]
    for ordered in (pairs, list(reversed(pairs))):
        slope, offset = measure.end_point_line(ordered)
        assert slope == pytest.approx(1.28 / 1.4)
        assert offset == pytest.approx(-0.01)
    with pytest.raises(measure.MeasurementError):
        measure.end_point_line([(0.5, 0.4), (0.5, 0.6)])


# TRIM WITH EN PULSED LOW
def en_pulse_data(fall=330e-9, back=410e-9, done_at=1.43e-6, stop=1.6e-6):
    time = np.arange(0, stop, 10e-12)
    en = np.where((time > 2e-9) & ((time < fall) | (time > back)), VDD, 0.0)
    period = np.where(time < back + 300e-9, 1 / 101e6, 1 / 99e6)
    phase = np.zeros_like(time)
    phase[1:] = np.cumsum(np.diff(time) / period[1:])
    pq = np.where((np.mod(phase, 1.0) < 0.5) & (en > 0), VDD, 0.0)
    code = np.full(len(time), 16)
    code[(time > 270e-9) & (time < fall)] = 24
    code[time > back + 300e-9] = 18
    code[time > done_at] = 17
    data = {"time": time, "en": en, "pq": pq, "done": np.where(time > done_at, VDD, 0.0), "error": np.zeros_like(time)}
    for bit in range(5):
        data[f"trim{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return data


def test_en_pulse_restarts_the_search_figures():
    figures = measure.trim_en_pulse(en_pulse_data(), VDD)
    assert figures["pulse_start_us"] == pytest.approx(0.33, abs=1e-3)
    assert figures["pulse_ns"] == pytest.approx(80.0, abs=0.1)
    assert figures["code_before_pulse"] == 24
    assert figures["count_age_ns"] == pytest.approx(60.0, abs=0.1)
    assert figures["code_at_restart"] == 16
    assert figures["done_before_restart"] == 0
    assert figures["search_us"] == pytest.approx(1.02, abs=1e-3)
    assert figures["freq_mhz"] == pytest.approx(99.0, abs=0.1)
    assert figures["final_code"] == 17


def test_en_pulse_sees_done_raised_before_the_restart():
    data = en_pulse_data()
    data["done"][(data["time"] > 300e-9) & (data["time"] < 320e-9)] = VDD
    assert measure.trim_en_pulse(data, VDD)["done_before_restart"] == 1


def test_en_that_never_falls_gives_no_figures(tmp_path, monkeypatch, capsys):
    data = en_pulse_data(fall=2e-6, back=2.1e-6)
    with pytest.raises(measure.WindowNotClosed):
        measure.trim_en_pulse(data, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasurementError):
        measure.main(["trim_en_pulse"])
    write(tmp_path / "trim_en_pulse.data", {"time": data["time"], **{f"v({key})": value for key, value in data.items() if key != "time"}})
    measure.main(["trim_en_pulse"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert all(math.isnan(float(value)) for value in printed.values())


# RUNTS ON PQ
def waveform(points, stop=4e-9, step=1e-12):
    """Piecewise-linear waveform through (time, share of VDD) points."""
    time = np.arange(0, stop, step)
    times, shares = zip(*points)
    return time, np.interp(time, times, shares) * VDD


def pulse_points(start, width, height=1.0, edge=40e-12):
    return [(0, 0), (start, 0), (start + edge, height), (start + width, height), (start + width + edge, 0)]


@pytest.mark.parametrize("width, expected", [(200e-12, 1), (300e-12, 0), (2.5e-9, 0)])
def test_runt_width_against_one_slot(width, expected):
    time, pq = waveform(pulse_points(1e-9, width))
    assert measure.runts(time, pq, VDD) == expected


@pytest.mark.parametrize("height, expected", [(0.6, 1), (0.95, 0)])
def test_runt_that_does_not_swing_fully(height, expected):
    time, pq = waveform(pulse_points(1e-9, 1e-9, height))
    assert measure.runts(time, pq, VDD) == expected


def test_runt_dip_from_high_and_edge_directions():
    points = [(0, 0), (0.5e-9, 0), (0.54e-9, 1), (1.5e-9, 1), (1.54e-9, 0.45), (1.6e-9, 1), (3e-9, 1), (3.04e-9, 0)]
    time, pq = waveform(points)
    edges, incomplete = measure.swings(time, pq, VDD)
    assert incomplete == 1
    assert [direction for _, direction in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(0.52e-9, abs=2e-12)
    assert edges[1][0] == pytest.approx(3.02e-9, abs=2e-12)


def test_waveform_that_ends_between_the_rails():
    time, pq = waveform([(0, 0), (1e-9, 0), (8e-9, 1)])
    with pytest.raises(measure.WindowNotClosed):
        measure.runts(time, pq, VDD)


def sweep_run(delay, runt=False, pq_at=1.6e-9):
    """One run: p rises before the ph0 edge at 1 ns, s0 follows after delay, pq rises at pq_at."""
    time = np.arange(0, 4e-9, 1e-12)
    ph0 = np.interp(time, [0, 1e-9, 1.02e-9, 2.25e-9, 2.27e-9], [0, 0, 1, 1, 0]) * VDD
    s0 = np.interp(time, [0, 1e-9 + delay, 1.02e-9 + delay], [0, 0, 1]) * VDD
    points = pulse_points(pq_at, 1.5e-9)
    if runt:
        points = [(0, 0), (1.3e-9, 0), (1.32e-9, 0.6), (1.4e-9, 0)] + points[1:]
    pq = np.interp(time, *zip(*points)) * VDD
    return {"time": time, "p": ph0, "ph0": ph0, "xdut.s0": s0, "pq": pq}


def test_sampler_sweep_figures():
    datasets = {"0": sweep_run(300e-12), "1": sweep_run(460e-12, runt=True, pq_at=1.7e-9),
                "2": sweep_run(320e-12, pq_at=1.95e-9), "3": sweep_run(310e-12, pq_at=1.9e-9)}
    figures = measure.sampler_sweep(datasets, VDD)
    assert figures["runs"] == 4
    assert figures["runts"] == 1 and figures["runs_with_runts"] == 1
    assert figures["flop_delay_min_ps"] == pytest.approx(300.0, abs=1)
    assert figures["flop_delay_max_ps"] == pytest.approx(460.0, abs=1)
    assert figures["pq_rise_step_ps"] == pytest.approx(300.0, abs=1)
    assert figures["pq_fall_step_ps"] == pytest.approx(300.0, abs=1)
    assert figures["pq_rise_off_grid_ps"] == pytest.approx(100.0, abs=1)


def test_sampler_sweep_with_a_missing_run(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        measure.sampler_sweep({"0": sweep_run(300e-12), "2": sweep_run(300e-12)}, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasurementError):
        measure.main(["sampler_sweep"])
    (tmp_path / "sampler_sweep_0.data").write_text((CASES / "garbled.data").read_text())
    with pytest.raises(measure.MeasurementError):
        measure.main(["sampler_sweep"])
