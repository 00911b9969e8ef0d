# Generates the datasheet plots in doc/ from a sign-off run folder of signoff/licq.toml;
# `make datasheet` runs it.
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from licq import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
INPUTS = {"-0.3": "-0.75 FS", "0": "0", "0.3": "+0.75 FS"}  # startup runs, differential volts
SIZE = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 60_000
REFERENCE = "reference"  # lines drawn for orientation, not from the run
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    """The run folder lacks a file or holds one that cannot be read."""


# READING THE RUN FOLDER
def read_values(path):
    """{(row, where): value} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: the first line must be row,where,value,unit,netlist")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != 5:
            raise RunError(f"{path}:{number}: {len(row)} fields where 5 are needed")
        try:
            values[row[0], row[1]] = float(row[2])
        except ValueError:
            raise RunError(f"{path}:{number}: {row[2]!r} is not a number") from None
    if not values:
        raise RunError(f"{path} holds no figure")
    return values


def value(values, row, where):
    try:
        return values[row, where]
    except KeyError:
        raise RunError(f"values.csv has no {row} at {where}") from None


def read_figures(path):
    """{name: value} from the 'name = value' lines that a run's post script prints."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise RunError(f"{path}: {line.strip()!r} is not a figure") from None
    return figures


def printed(figures, name, path):
    if name not in figures:
        raise RunError(f"{path} prints no {name}")
    return figures[name]


def run_vdd(folder):
    """The supply of one run, from the .param vdd line of its header or deck."""
    for name in ("header.spice", "run.sp"):
        path = Path(folder) / name
        if path.is_file():
            found = set(re.findall(r"^\.param vdd=([\d.]+)\s*$", path.read_text(), re.MULTILINE))
            if len(found) != 1:
                raise RunError(f"{path} sets vdd to {len(found)} values, one is needed")
            return float(found.pop())
    raise RunError(f"{folder} has neither header.spice nor run.sp")


def same(ours, theirs):
    return (math.isnan(ours) and math.isnan(theirs)) or math.isclose(ours, theirs, rel_tol=1e-4, abs_tol=1e-6)


# PLOTS
def dc_transfer_plot(run):
    values = read_values(run / "spec/values.csv")
    drawing, (transfer, error) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = run / "spec/dc_transfer" / corner
        result = measure.dc_transfer(measure.load("dc_transfer", folder), run_vdd(folder))
        recorded = value(values, "inl", corner)
        if not same(result["inl_pct"], recorded):
            raise RunError(f"INL at {corner} reads {result['inl_pct']:.4g} %FS from the waveforms and {recorded:.4g} in values.csv")
        pairs = sorted((result[key], result["m" + key[1:]]) for key in result if key.startswith("x_"))
        x = [pair[0] for pair in pairs]
        m = [pair[1] for pair in pairs]
        slope, offset = measure.end_point_line(pairs)
        deviation = [(mean - offset - slope * level) * 100 for level, mean in pairs]
        transfer.plot(x, m, "o-", color=COLOURS[corner], markersize=4, label=f"{corner}, slope {slope:.3f}")
        error.plot(x, deviation, "o-", color=COLOURS[corner], markersize=4, label=f"{corner}, INL {recorded:.2f} %FS")
    transfer.plot([-0.8, 0.8], [-0.8, 0.8], ":", color="grey", linewidth=1, label="m = x", gid=REFERENCE)
    transfer.set(xlabel="input x (FS)", ylabel="bitstream mean m", title="DC transfer")
    error.axhline(0, color="grey", linewidth=0.8, gid=REFERENCE)
    error.set(xlabel="input x (FS)", ylabel="m less end-point line (%FS)", title="INL, limit 2 %FS")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    return drawing


def startup_plot(run):
    drawing, rows = plt.subplots(len(INPUTS), 1, figsize=SIZE, dpi=DPI, sharex=True)
    for axes, (vin, label) in zip(rows, INPUTS.items()):
        folder = run / "spec/startup" / f"tt_vin_{vin}"
        vdd = run_vdd(folder)
        data = measure.load("startup", folder)
        result = measure.startup(data, vdd)
        recorded = printed(read_figures(folder / "post.log"), "settle_ns", folder / "post.log")
        if not same(result["settle_ns"], recorded):
            raise RunError(f"settle_ns at tt and {label} reads {result['settle_ns']:.4g} ns from the waveforms and {recorded:.4g} in its post.log")
        time = data["time"] * 1e9
        t_en = measure.first_crossing(data["time"], measure.column(data, "en"), vdd / 2, +1) * 1e9
        axes.plot(time, measure.column(data, "pq"), color="tab:blue", linewidth=0.7, label="pq")
        axes.plot(time, measure.column(data, "hold"), color="tab:orange", linewidth=1.2, label="hold")
        axes.axvline(t_en, color="grey", linestyle=":", linewidth=1, gid=REFERENCE)
        if math.isnan(result["settle_ns"]):
            note = "not settled by 250 ns"
        else:
            axes.axvline(t_en + result["settle_ns"], color="black", linestyle="--", linewidth=1, gid=REFERENCE)
            note = f"settled {result['settle_ns']:.1f} ns after en"
        axes.text(0.99, 0.5, f"x = {label}, {note}", transform=axes.transAxes, ha="right", va="center", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85})
        axes.set_ylabel("V", fontsize=8)
        axes.set_xlim(0, 250)
        axes.tick_params(labelsize=7)
    rows[0].legend(fontsize=7, loc="upper left", ncol=2)
    rows[0].set_title("Start-up at tt, en rises at the dotted line, settle_ns dashed (limit 60 ns)", fontsize=9)
    rows[-1].set_xlabel("time (ns)")
    return drawing


def trim_plot(run):
    values = read_values(run / "spec/values.csv")
    drawing, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(96, 104, color="grey", alpha=0.15, label="96 to 104 MHz after the search")
    for corner in CORNERS:
        folder = run / "spec/trim" / corner
        vdd = run_vdd(folder)
        steps = measure.code_frequencies(measure.load("trim", folder), vdd)
        final = printed(read_figures(folder / "post.log"), "final_code", folder / "post.log")
        if steps[-1][0] != final:
            raise RunError(f"the last code held at {corner} is {steps[-1][0]}, and its post.log prints final_code {final:g}")
        held = {}
        for code, *_, frequency in steps:
            held.setdefault(code, []).append(frequency / 1e6)
        codes = sorted(held)
        axes.plot(codes, [sum(held[code]) / len(held[code]) for code in codes], "o-", color=COLOURS[corner], markersize=4, label=f"{corner}, codes held by the search")
        axes.plot(final, value(values, "trimmed_frequency", corner), "*", color=COLOURS[corner], markersize=11,
                  markeredgecolor="black", markeredgewidth=0.5)
    axes.plot([], [], "*", color="white", markeredgecolor="black", markersize=11, label="trimmed_frequency after done", gid=REFERENCE)
    axes.set(xlabel="trim code", ylabel="limit cycle (MHz)", xlim=(-0.5, 31.5), title="Limit cycle at zero input against trim code")
    axes.set_xticks(range(0, 32, 4))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    return drawing


def read_table(path, columns):
    """Columns of a CSV that the model sweep writes, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0][:len(columns)] != list(columns):
        raise RunError(f"{path}: the first line must begin {','.join(columns)}")
    try:
        table = [[float(row[index]) for index in range(len(columns))] for row in rows[1:] if row]
    except (ValueError, IndexError):
        raise RunError(f"{path}: a row is not {len(columns)} numbers") from None
    if len(table) < 2:
        raise RunError(f"{path} holds fewer than two rows")
    return [list(column) for column in zip(*table)]


def spectrum_plot(sweep):
    frequency, power = read_table(sweep / "model_spectrum.csv", ("frequency_hz", "power_dbc"))
    drawing, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx([value / 1e6 for value in frequency[1:]], power[1:], color="tab:blue", linewidth=0.6, label="model, typical draw")
    axes.axvline(2, color="grey", linestyle="--", linewidth=1, label="2 MHz band edge", gid=REFERENCE)
    axes.set(xlabel="frequency (MHz)", ylabel="power (dB below the tone)", ylim=(-110, 5),
             title="Bitstream spectrum at -6 dBFS, tt, 65,536-point Hann FFT at 4 GS/s")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    return drawing


def sndr_level_plot(sweep):
    level, sndr = read_table(sweep / "model_sndr_level.csv", ("level_dbfs", "sndr_db"))
    drawing, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(level, sndr, "o-", color="tab:blue", markersize=4, label="model, typical draw, tt")
    axes.axhline(40, color="grey", linestyle="--", linewidth=1, label="40 dB at -6 dBFS", gid=REFERENCE)
    axes.set(xlabel="input level (dBFS)", ylabel="SNDR in 2 MHz (dB)", title="SNDR against input level")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    return drawing


# Plots from the sign-off run of signoff/licq.toml, then from the model sweep's run.
PLOTS = {
    "datasheet_dc_transfer.png": dc_transfer_plot,
    "datasheet_startup.png": startup_plot,
    "datasheet_trim.png": trim_plot,
}
MODEL_PLOTS = {
    "datasheet_spectrum.png": spectrum_plot,
    "datasheet_sndr_level.png": sndr_level_plot,
}


# CHECKS AND OUTPUT
def check_drawn(drawing, name):
    """Fails unless every axes carries a line from the run with two or more finite points."""
    for axes in drawing.axes:
        lines = [line for line in axes.get_lines() if line.get_gid() != REFERENCE]
        if not any(sum(math.isfinite(float(point)) for point in line.get_ydata()) >= 2 for line in lines):
            raise RunError(f"{name}: a panel would be drawn empty")


def save(drawing, path):
    # Agg writes antialiased lines in full RGBA, which took a plain line plot past 60 kB, so
    # the image is cut down to a palette.
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=DPI)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def main(argv):
    if len(argv) > 3:
        raise SystemExit("usage: datasheet.py [RUN_FOLDER [OUTPUT_FOLDER [SWEEP_FOLDER]]]")
    run = Path(argv[0] if argv else "build/signoff/licq")
    output = Path(argv[1] if len(argv) > 1 else ROOT / "doc")
    sweep = Path(argv[2] if len(argv) > 2 else "build/signoff/licq_model_sweep.sim.model_sweep/spec/model_sweep/tt")
    if not (run / "spec").is_dir():
        raise SystemExit(f"{run} is not a sign-off run folder: {run / 'spec'} is missing")
    drawings = {}
    sources = {**{name: (plot, run) for name, plot in PLOTS.items()}, **{name: (plot, sweep) for name, plot in MODEL_PLOTS.items()}}
    for name, (plot, source) in sources.items():
        try:
            drawings[name] = plot(source)
            check_drawn(drawings[name], name)
        except (RunError, measure.MeasurementError, measure.WindowNotClosed) as error:
            raise SystemExit(f"{name}: {error}") from None

    for name, drawing in drawings.items():
        drawing.tight_layout()
        save(drawing, output / name)
        plt.close(drawing)
        size = (output / name).stat().st_size
        if size > LARGEST_PNG:
            raise SystemExit(f"{output / name} takes {size} bytes, over {LARGEST_PNG}")
        print(f"{output / name}: {size} bytes")

if __name__ == "__main__":
    main(sys.argv[1:])
