import math
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.4  # differential volts for |m| = 1
SETTLE_WINDOW = 250e-9
SETTLE_TOLERANCE = 0.1  # every settled period within 10% of the median of the last four
SLOT = 250e-12  # sampling grid of pq
RAIL_SHARE = 0.1  # a full swing comes within 10% of vdd of each rail


class MeasurementError(Exception):
    """The input is missing or unreadable."""


class WindowNotClosed(Exception):
    """The waveform holds fewer whole cycles than the figure needs."""


# READING
def read_data(path):
    """{name: array} from a wrdata file with a header line and one time column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasurementError(f"{path}: the first line must name time and the vectors, not {lines[0][:60]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where the header names {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {_plain(name): table[:, column] for column, name in enumerate(names)}


def _plain(name):
    """v(pq_pos) is read as pq_pos and i(vddq) as i_vddq."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return "i_" + name[2:-1]
    return name


def column(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} among {', '.join(sorted(data))}") from None


# EDGES AND MEANS
def crossings(time, value, level, direction=0):
    """Times where value crosses level, linearly interpolated. direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def whole_cycles(time, value, level, start, end=None, cycles=None, least_span=0.0):
    """(first, last, count) of rising edges bounding whole cycles within [start, end].

    With cycles given, exactly that many cycles from the first rising edge after start.
    Otherwise every whole cycle up to end, spanning at least least_span.
    """
    end = time[-1] if end is None else end
    rising = crossings(time, value, level, +1)
    rising = rising[(rising >= start) & (rising <= end)]
    if cycles is not None:
        if len(rising) < cycles + 1:
            raise WindowNotClosed(f"{len(rising) - 1 if len(rising) else 0} whole cycles after {start * 1e9:g} ns, {cycles} needed")
        return rising[0], rising[cycles], cycles
    if len(rising) < 2 or rising[-1] - rising[0] < least_span:
        span = rising[-1] - rising[0] if len(rising) > 1 else 0.0
        raise WindowNotClosed(f"whole cycles span {span * 1e9:.1f} ns after {start * 1e9:g} ns, {least_span * 1e9:g} ns needed")
    return rising[0], rising[-1], len(rising) - 1


def high_share(time, value, level, first, last):
    """Share of [first, last] for which value is above level, edges interpolated."""
    if last <= first:
        raise WindowNotClosed("empty window")
    edges = crossings(time, value, level)
    inner = time[(time > first) & (time < last)]
    points = np.sort(np.concatenate(([first], inner, edges[(edges > first) & (edges < last)], [last])))
    middles = (points[1:] + points[:-1]) / 2
    high = np.interp(middles, time, value) > level
    return float(np.sum(np.diff(points)[high]) / (last - first))


def bit_mean(time, value, level, first, last):
    """Bitstream mean m = 2 x share of ones - 1."""
    return 2 * high_share(time, value, level, first, last) - 1


def window_mean(time, value, first, last):
    """Time average of an analog waveform over [first, last]."""
    grid = np.concatenate(([first], time[(time > first) & (time < last)], [last]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (last - first))


# FIGURES
def worst_tracking(pairs):
    """Largest abs(m - x) x 100 over (x, m) pairs, in % of full scale."""
    if not pairs:
        raise MeasurementError("no input was measured")
    return max(abs(m - x) for x, m in pairs) * 100


def end_point_line(pairs):
    """(slope, offset) of the line through the lowest and highest inputs of (x, m) pairs."""
    if len(pairs) < 2:
        raise MeasurementError("a line needs two inputs or more")
    ordered = sorted(pairs)
    (x0, m0), (x1, m1) = ordered[0], ordered[-1]
    if x1 == x0:
        raise MeasurementError("the end inputs are equal")
    slope = (m1 - m0) / (x1 - x0)
    return slope, m0 - slope * x0


def inl(pairs):
    """Largest distance of m from the line through the end points, x 100, over (x, m) pairs."""
    if len(pairs) < 3:
        raise MeasurementError("INL needs three inputs or more")
    slope, offset = end_point_line(pairs)
    return max(abs(m - (offset + slope * x)) for x, m in pairs) * 100


def settle_time(time, pq, hold, level, start, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """From start to the first rising edge of pq after hold falls from which every whole period
    up to window lies within tolerance of the median of the last four periods.

    Toggling while hold is high is not the limit cycle, so edges before hold falls are ignored.
    """
    if time[-1] < window:
        raise WindowNotClosed(f"the run ends at {time[-1] * 1e9:.1f} ns, before {window * 1e9:g} ns")
    released = crossings(time, hold, level, -1)
    released = released[released >= start]
    if not len(released):
        raise WindowNotClosed("hold never falls")
    rising = crossings(time, pq, level, +1)
    rising = rising[(rising >= released[0]) & (rising <= window)]
    periods = np.diff(rising)
    if len(periods) < 4:
        raise WindowNotClosed(f"{len(periods)} whole periods after hold falls, 4 needed")
    median = float(np.median(periods[-4:]))
    last_edge = crossings(time, pq, level)
    if window - last_edge[last_edge <= window][-1] > median:
        raise WindowNotClosed("the limit cycle is not running at the end of the window")
    outside = np.nonzero(np.abs(periods - median) > tolerance * median)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if len(periods) - first < 4:
        raise WindowNotClosed("fewer than four settled periods before the end of the window")
    return float(rising[first] - start)


def frequency(time, value, level, start, cycles):
    first, last, count = whole_cycles(time, value, level, start, cycles=cycles)
    return count / (last - first)


def first_crossing(time, value, level, direction, start=0.0):
    found = crossings(time, value, level, direction)
    found = found[found >= start]
    if not len(found):
        raise WindowNotClosed(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {start * 1e9:g} ns")
    return float(found[0])


# BENCHES
def _input(data, name, first, last):
    return (window_mean(data["time"], column(data, f"inp_{name}"), first, last)
            - window_mean(data["time"], column(data, f"inn_{name}"), first, last)) / FULL_SCALE


def _point(data, name, vdd, start, cycles=None, least_span=0.0):
    time, pq = data["time"], column(data, f"pq_{name}")
    first, last, _ = whole_cycles(time, pq, vdd / 2, start, cycles=cycles, least_span=least_span)
    return _input(data, name, first, last), bit_mean(time, pq, vdd / 2, first, last)


def _points(datasets, vdd, **window):
    """(x, m) pairs and their figures over {name: data}, one waveform set for each input."""
    pairs, figures = [], {}
    for name in sorted(datasets):
        x, m = _point(datasets[name], name, vdd, 80e-9, **window)
        pairs.append((x, m))
        figures[f"x_{name}"], figures[f"m_{name}"] = x, m
    return pairs, figures


def convert(datasets, vdd):
    pairs, figures = _points(datasets, vdd, cycles=4)
    return {"tracking_pct": worst_tracking(pairs), **figures}


def dc_transfer(datasets, vdd):
    pairs, figures = _points(datasets, vdd, least_span=160e-9)
    return {"inl_pct": inl(pairs), **figures}


def startup(data, vdd):
    time = data["time"]
    t_en = first_crossing(time, column(data, "en"), vdd / 2, +1)
    return {
        "bias_ns": _each(lambda: (first_crossing(time, column(data, "hold"), vdd / 2, -1, t_en) - t_en) * 1e9),
        "settle_ns": _each(lambda: settle_time(time, column(data, "pq"), column(data, "hold"), vdd / 2, t_en) * 1e9),
    }


def _each(figure):
    """One figure, or nan where its own window does not close, so the others still stand."""
    try:
        return figure()
    except WindowNotClosed as error:
        print(f"window not closed: {error}", file=sys.stderr)
        return math.nan


def power(data, vdd):
    time = data["time"]
    first, last, _ = whole_cycles(time, column(data, "pq"), vdd / 2, 100e-9, cycles=10)
    current = window_mean(time, column(data, "i_vddq"), first, last)
    return {"power_mw": -current * vdd * 1e3, "cycle_mhz": 10 / (last - first) / 1e6}


def code_value(data, vdd):
    """The trim code at each time step, from the five trim pins (trim4 is the MSB)."""
    return sum((column(data, f"trim{bit}") > vdd / 2).astype(int) << bit for bit in range(5))


def trim(data, vdd, untrimmed_code=16, target=100e6, start=0.0):
    """Figures of the search that starts at the first rise of en after start."""
    time, pq = data["time"], column(data, "pq")
    t_en = first_crossing(time, column(data, "en"), vdd / 2, +1, start)
    code = code_value(data, vdd)
    t_done = _each(lambda: first_crossing(time, column(data, "done"), vdd / 2, +1, t_en))
    figures = {"search_us": (t_done - t_en) * 1e6}
    figures["freq_mhz"] = _each(lambda: frequency(time, pq, vdd / 2, t_done, 10) / 1e6) if math.isfinite(t_done) else math.nan
    untrimmed = _each(lambda: _untrimmed(time, pq, code, vdd, t_en, untrimmed_code))
    figures["untrimmed_mhz"] = untrimmed / 1e6
    figures["untrimmed_error_pct"] = abs(untrimmed - target) / target * 100
    figures["final_code"] = float(code[-1])
    figures["trim_error_flag"] = float(column(data, "error")[-1] > vdd / 2)
    return figures


def trim_en_pulse(data, vdd, untrimmed_code=16):
    """The trim figures of the search after en is pulsed low, and what the pulse met.

    code_before_pulse and count_age_ns (time since the last code change) show which search
    step the pulse cut into. done and the code during the pulse show the reset.
    """
    time, en = data["time"], column(data, "en")
    code = code_value(data, vdd)
    t_first = first_crossing(time, en, vdd / 2, +1)
    t_fall = first_crossing(time, en, vdd / 2, -1, t_first)
    t_back = first_crossing(time, en, vdd / 2, +1, t_fall)
    before = time < t_fall
    changes = time[1:][before[1:] & (code[1:] != code[:-1])]
    if not len(changes):
        raise WindowNotClosed(f"the code never left {untrimmed_code} before en fell, so no count was cut")
    figures = {
        "pulse_start_us": t_fall * 1e6,
        "pulse_ns": (t_back - t_fall) * 1e9,
        "code_before_pulse": float(code[before][-1]),
        "count_age_ns": (t_fall - changes[-1]) * 1e9,
        "code_at_restart": float(code[time < t_back][-1]),
        "done_before_restart": float(np.any(column(data, "done")[time < t_back] > vdd / 2)),
    }
    return {**figures, **trim(data, vdd, untrimmed_code, start=t_fall)}


def _untrimmed(time, pq, code, vdd, t_en, untrimmed_code):
    """Frequency over the whole cycles of the first search step, after the 8-edge wait."""
    rising = crossings(time, pq, vdd / 2, +1)
    rising = rising[rising > t_en]
    if len(rising) < 9:
        raise WindowNotClosed("fewer than 8 rising edges of pq after en")
    changed = time[(time > rising[7]) & (code != untrimmed_code)]
    if not len(changed):
        raise WindowNotClosed(f"the code never left {untrimmed_code}, so the first search step did not end")
    first, last, count = whole_cycles(time, pq, vdd / 2, rising[7], end=changed[0])
    if count < 8:
        raise WindowNotClosed(f"only {count} whole cycles at code {untrimmed_code}")
    return count / (last - first)


def code_segments(time, code, least=5e-9):
    """(code, start, end) of each stretch over which the code holds, in time order.

    The five trim pins cross half supply a few hundred ps apart, so a new code passes through
    others for a moment. Stretches shorter than least are taken as such passes and dropped.
    """
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(code) - 1]))
    segments = []
    for first, last in zip(starts, ends):
        start, end = float(time[first]), float(time[last])
        if end - start < least:
            continue
        if segments and segments[-1][0] == code[first]:
            segments[-1] = (segments[-1][0], segments[-1][1], end)
        else:
            segments.append((int(code[first]), start, end))
    return segments


def code_frequencies(data, vdd, least_cycles=8):
    """Limit-cycle frequency at each code that the trim search holds, in time order.

    Each entry is (code, first, last, cycles, frequency) over the whole cycles of pq that the
    code holds, from the search's 8-edge wait after en and with the first cycle after each
    change skipped, as the search itself does.
    """
    time, pq = data["time"], column(data, "pq")
    t_en = first_crossing(time, column(data, "en"), vdd / 2, +1)
    rising = crossings(time, pq, vdd / 2, +1)
    rising = rising[rising > t_en]
    if len(rising) < 9:
        raise WindowNotClosed("fewer than 8 rising edges of pq after en")
    settled = rising[7]
    steps = []
    for code, start, end in code_segments(time, code_value(data, vdd)):
        if end <= settled:
            continue
        edges = rising[(rising > max(start, settled)) & (rising <= end)][1:]
        if len(edges) < least_cycles + 1:
            raise WindowNotClosed(f"code {code} holds {max(len(edges) - 1, 0)} whole cycles from {start * 1e9:.1f} ns, {least_cycles} needed")
        cycles = len(edges) - 1
        steps.append((code, float(edges[0]), float(edges[-1]), cycles, cycles / float(edges[-1] - edges[0])))
    if not steps:
        raise WindowNotClosed("no code holds after the 8-edge wait")
    return steps


def swings(time, value, vdd):
    """Full transitions as (time at vdd/2, +1 or -1), and the count of excursions that leave a
    rail region and return to it without reaching the other.

    The rail regions are within RAIL_SHARE of vdd of each rail. A transition that crosses vdd/2
    more than once takes its last crossing.
    """
    low, high = RAIL_SHARE * vdd, (1 - RAIL_SHARE) * vdd
    side = np.where(value <= low, -1, np.where(value >= high, 1, 0))
    settled = np.nonzero(side)[0]
    if not len(settled):
        raise WindowNotClosed("the waveform never reaches a rail")
    if side[-1] == 0:
        raise WindowNotClosed(f"the waveform ends between the rails at {time[-1] * 1e9:g} ns")
    edges, incomplete = [], 0
    for first, last in zip(settled[:-1], settled[1:]):
        if side[first] == side[last]:
            incomplete += int(last > first + 1)
            continue
        span = slice(first, last + 1)
        crossed = crossings(time[span], value[span], vdd / 2)
        edges.append((float(crossed[-1]), int(side[last])))
    return edges, incomplete


def runts(time, value, vdd, slot=SLOT):
    """Pulses that do not swing fully, or that swing fully but last less than one slot at vdd/2."""
    edges, incomplete = swings(time, value, vdd)
    widths = np.diff([edge for edge, _ in edges])
    return incomplete + int(np.sum(widths < slot))


def sampler_sweep(datasets, vdd):
    """Runts on pq over a sweep of p across the sampling instants of flop 0, one run each.

    flop_delay is from the last ph0 edge to each change of s0, and its largest value shows how
    near the sweep came to a balance point of the flop. The first and last runs lie either side
    of the instant, so their pq edges are the two grid positions. step is the distance between
    them, and off_grid the largest distance of any run's edge from the nearer one.
    """
    expected = [str(index) for index in range(len(datasets))]
    if sorted(datasets) != sorted(expected):
        raise MeasurementError(f"the sweep's runs are not numbered 0 to {len(datasets) - 1}: {', '.join(sorted(datasets))}")
    counts, delays, rising, falling = [], [], [], []
    for name in expected:
        data = datasets[name]
        time, level = data["time"], vdd / 2
        counts.append(runts(time, column(data, "pq"), vdd))
        clock = crossings(time, column(data, "ph0"), level)
        for change in crossings(time, column(data, "xdut.s0"), level):
            before = clock[clock < change]
            if not len(before):
                raise WindowNotClosed(f"s0 changes at {change * 1e9:g} ns before any ph0 edge")
            delays.append(change - before[-1])
        edges, _ = swings(time, column(data, "pq"), vdd)
        rising += [edge for edge, direction in edges if direction > 0][:1]
        falling += [edge for edge, direction in edges if direction < 0][:1]
    if not delays:
        raise WindowNotClosed("s0 never changes")
    if len(rising) < len(counts) or len(falling) < len(counts):
        raise WindowNotClosed("a run holds no full rise or fall of pq")
    return {
        "runs": float(len(counts)),
        "runts": float(sum(counts)),
        "runs_with_runts": float(sum(count > 0 for count in counts)),
        "flop_delay_min_ps": min(delays) * 1e12,
        "flop_delay_max_ps": max(delays) * 1e12,
        "pq_rise_step_ps": (rising[-1] - rising[0]) * 1e12,
        "pq_fall_step_ps": (falling[-1] - falling[0]) * 1e12,
        "pq_rise_off_grid_ps": _off_grid(rising) * 1e12,
        "pq_fall_off_grid_ps": _off_grid(falling) * 1e12,
    }


def _off_grid(edges):
    edges = np.array(edges)
    return float(np.max(np.minimum(np.abs(edges - edges[0]), np.abs(edges - edges[-1]))))


ONE_RUN_AN_INPUT = ("convert", "dc_transfer", "sampler_sweep")
BENCHES = {"convert": convert, "dc_transfer": dc_transfer, "startup": startup, "power": power, "trim": trim,
           "trim_en_pulse": trim_en_pulse, "sampler_sweep": sampler_sweep}


def load(name, folder):
    """The waveforms of one run of bench name in folder, {input: data} for a bench run an input at a time."""
    if name in ONE_RUN_AN_INPUT:
        files = sorted(Path(folder).glob(f"{name}_*.data"))
        if not files:
            raise MeasurementError(f"no {name}_*.data in {folder}")
        return {file.stem.removeprefix(f"{name}_"): read_data(file) for file in files}
    return read_data(Path(folder) / f"{name}.data")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m licq.measure {{{','.join(BENCHES)}}}")
    name = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasurementError("SIGNOFF_VDD is not set")
    data = load(name, folder)
    try:
        figures = BENCHES[name](data, vdd)
    except WindowNotClosed as error:
        print(f"window not closed: {error}", file=sys.stderr)
        figures = {key: math.nan for key in FIGURES[name]}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


FIGURES = {"convert": ["tracking_pct"], "dc_transfer": ["inl_pct"], "startup": ["bias_ns", "settle_ns"], "power": ["power_mw"],
           "trim": ["search_us", "freq_mhz", "untrimmed_error_pct"],
           "trim_en_pulse": ["code_before_pulse", "code_at_restart", "done_before_restart", "search_us", "freq_mhz"],
           "sampler_sweep": ["runts", "flop_delay_max_ps"]}

if __name__ == "__main__":
    main(sys.argv[1:])
