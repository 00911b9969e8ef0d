"""dc_transfer bench: one ngspice run for each of five DC inputs, then the INL.

Five quantizers in one deck cost far more than five runs of one, because every oscillator
shortens the time step of all of them (over 30 CPU minutes at tt), so each input runs alone.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from licq import measure  # noqa: E402

# DIFFERENTIAL INPUTS IN VOLTS, -0.75 TO +0.75 OF FULL SCALE
POINTS = {"a": -0.3, "b": -0.15, "c": 0.0, "d": 0.15, "e": 0.3}


def run_point(folder, name, value):
    body = (ROOT / "benches/dc_transfer_point.sp").read_text()
    body = body.replace("{name}", name).replace("{value}", repr(value))
    body = body.replace(".include ../cells/", f".include {ROOT}/cells/").replace(".include licq_bench.inc", f".include {ROOT}/benches/licq_bench.inc")
    deck = folder / f"dc_transfer_{name}.sp"
    deck.write_text(f"LICQ dc_transfer at {value} V\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    log = folder / f"dc_transfer_{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    failed = [line for line in log.read_text(errors="replace").split("\n") if line.lstrip().lower().startswith("error")]
    if done.returncode or failed or not (folder / f"dc_transfer_{name}.data").is_file():
        raise SystemExit(f"ngspice failed at input {name} ({failed[:1]}); see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, value in POINTS.items():
        run_point(folder, name, value)
    measure.main(["dc_transfer"])


if __name__ == "__main__":
    main()
