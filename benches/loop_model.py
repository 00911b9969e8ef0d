import os
import re
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import points  # noqa: E402
from licq import measure  # noqa: E402
from model import fit, licq_model, spectrum  # noqa: E402

# RECORD
RATE = 1 / licq_model.SLOT
RECORD = 65536
SIGNAL_BIN = 9
BAND = 2e6
LEVEL_DBFS = -6.0
DRAWS = 30
AGREEMENT_CODE = 16
TARGET = 100e6
WORKERS = 3  # ngspice runs of one corner at once, one thread each
BLOCK_RUNS = ("delay_line_codes", "comparator_delay", "sampler_delay", "model_noise", "model_ladders", "model_amp")
ERROR = re.compile(r"^\s*error\s*:", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# BLOCK RUNS
def own_cells(path, defined):
    """The subcircuits of a cell file that the netlist does not already define."""
    kept, keep = [], False
    for line in Path(path).read_text().split("\n"):
        match = SUBCKT.match(line)
        if match:
            keep = match.group(1).lower() not in defined
        if keep:
            kept.append(line)
        if line.strip().lower().startswith(".ends"):
            keep = False
    return "\n".join(kept)


def run_deck(folder, name, defined):
    """Run benches/NAME.sp on this corner's header and netlist, and return its log."""
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in body:
        include = re.match(r"^\.include\s+\.\./cells/(\S+)", line)
        if include:
            extra = folder / f"{name}_{include.group(1)}"
            extra.write_text(own_cells(ROOT / "cells" / include.group(1), defined) + "\n")
            line = f".include {extra.name}"
        lines.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.split("\n") if ERROR.match(line)]
    if done.returncode or failed:
        raise RuntimeError(f"ngspice failed on {name} ({failed[:1]}); see {log}")
    return text


def transistor_frequency(folder, vdd):
    """Limit cycle of the whole quantizer at zero input and code 16, over 6 whole cycles from 80 ns."""
    try:
        points.run_point(folder, "model", "zero", 0.0, "200n", {"edges": "7", "span": "0"})
    except SystemExit as failure:
        raise RuntimeError(str(failure)) from None
    data = measure.read_data(folder / "model_zero.data")
    return measure.frequency(data["time"], measure.column(data, "pq_zero"), vdd / 2, 80e-9, cycles=6)


# MODEL RUNS
def model_frequency(loop, code, slots=4096):
    bits, _ = licq_model.simulate(loop, [licq_model.no_mismatch(loop)], code, 0.0, 0.0, slots, seed=1)
    return spectrum.rising_frequency(bits[0], RATE)


def model_trim(loop):
    """The search of the trim logic on the model: MSB first, a bit cleared where the loop runs slow."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if model_frequency(loop, code | bit) >= TARGET:
            code |= bit
    return code


def worst_sndr(loop, code, seed):
    draws = licq_model.mismatch_draws(loop, DRAWS, seed)
    amplitude = 10 ** (LEVEL_DBFS / 20)
    bits, _ = licq_model.simulate(loop, draws, code, amplitude, SIGNAL_BIN * RATE / RECORD, RECORD, seed)
    return spectrum.worst_sndr_db(2.0 * bits - 1.0, RATE, SIGNAL_BIN, BAND)


def transistor_runs(folder, vdd, with_quantizer):
    """Logs of the block runs, and the quantizer's limit cycle, the longest runs started first."""
    defined = {name.lower() for name in SUBCKT.findall(Path(os.environ["SIGNOFF_NETLIST"]).read_text())}
    with ThreadPoolExecutor(WORKERS) as pool:
        quantizer = pool.submit(transistor_frequency, folder, vdd) if with_quantizer else None
        runs = {name: pool.submit(run_deck, folder, name, defined) for name in BLOCK_RUNS}
        try:
            logs = {name: run.result() for name, run in runs.items()}
            return logs, quantizer.result() if quantizer else None
        except RuntimeError as failure:
            raise SystemExit(str(failure)) from None


def fitted_loop(folder, vdd, logs, notes):
    """The model's parameters from the block runs at this corner."""
    return fit.loop_from_runs(
        vdd, fit.read_ac(folder / "model_ladders.data"), fit.read_ac(folder / "model_amp.data"),
        fit.figures(logs["comparator_delay"]), fit.figures(logs["delay_line_codes"]), fit.figures(logs["sampler_delay"]),
        fit.figures(logs["model_noise"]), notes)


def sweep(folder, loop):
    """SNDR of the typical draw against input level and against the comparator's noise, and one spectrum."""
    code = model_trim(loop)
    typical = [licq_model.no_mismatch(loop)]
    tone = SIGNAL_BIN * RATE / RECORD
    rows = ["level_dbfs,sndr_db"]
    for level in range(-60, 1, 6):
        bits, _ = licq_model.simulate(loop, typical, code, 10 ** (level / 20), tone, RECORD, seed=1)
        sndr = spectrum.sndr_db(2.0 * bits[0] - 1.0, RATE, SIGNAL_BIN, BAND)
        rows.append(f"{level},{sndr:.3f}")
        print(f"sndr_at_{abs(level)}_dbfs_db = {sndr:.4g}")
        if level == LEVEL_DBFS:
            power = spectrum.power_spectrum(2.0 * bits[0] - 1.0)
            power_db = 10 * np.log10(power / power.max() + 1e-30)
            lines = ["frequency_hz,power_dbc"] + [f"{index * RATE / RECORD:.1f},{value:.2f}" for index, value in enumerate(power_db)]
            (folder / "model_spectrum.csv").write_text("\n".join(lines) + "\n")
    (folder / "model_sndr_level.csv").write_text("\n".join(rows) + "\n")

    rows = ["noise_scale,jitter_ps,sndr_db"]
    for scale in (0, 1, 2, 4, 8):
        noisy = licq_model.replace(loop, input_noise=loop.input_noise * scale)
        bits, _ = licq_model.simulate(noisy, typical, code, 10 ** (LEVEL_DBFS / 20), tone, RECORD, seed=1)
        sndr = spectrum.sndr_db(2.0 * bits[0] - 1.0, RATE, SIGNAL_BIN, BAND)
        jitter = noisy.input_noise / fit.COMPARATOR_SLOPE * 1e12
        rows.append(f"{scale},{jitter:.2f},{sndr:.3f}")
        print(f"sndr_at_{scale}x_noise_db = {sndr:.4g}")
    (folder / "model_sndr_noise.csv").write_text("\n".join(rows) + "\n")


def main(argv):
    if argv not in ([], ["sweep"]):
        raise SystemExit("usage: python3 benches/loop_model.py [sweep]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    notes = {}
    logs, transistors = transistor_runs(folder, vdd, with_quantizer=argv != ["sweep"])
    loop = fitted_loop(folder, vdd, logs, notes)
    if argv == ["sweep"]:
        sweep(folder, loop)
        return

    # AGREEMENT AT CODE 16, THEN THE SEARCH AND THE SPECTRUM
    model = model_frequency(loop, AGREEMENT_CODE)
    code = model_trim(loop)
    seed = zlib.crc32(f"mismatch draws at {corner}".encode())
    worst, sndr = worst_sndr(loop, code, seed)
    trimmed = model_frequency(loop, code)

    print("noise transfer function, model:")
    for frequency, value in zip((0.5e6, 1e6, 2e6, 10e6), loop.ntf([0.5e6, 1e6, 2e6, 10e6], trimmed, code)):
        print(f"  NTF at {frequency / 1e6:g} MHz: {20 * np.log10(abs(value)):.1f} dB")
    for key, value in notes.items():
        print(f"{key} = {value:.6g}")
    print(f"transistor_freq_mhz = {transistors / 1e6:.6g}")
    print(f"model_freq_mhz = {model / 1e6:.6g}")
    print(f"freq_error_pct = {abs(model - transistors) / transistors * 100:.6g}")
    print(f"model_trim_code = {code}")
    print(f"model_trimmed_freq_mhz = {trimmed / 1e6:.6g}")
    print(f"sndr_median_db = {np.median(sndr):.6g}")
    print(f"sndr_best_db = {sndr.max():.6g}")
    print(f"sndr_db = {worst:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
