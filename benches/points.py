import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from licq import measure  # noqa: E402

# DIFFERENTIAL INPUTS IN VOLTS, LONGEST RUN AND WINDOW
# One quantizer a deck: every oscillator in a deck shortens the time step of all of them, so
# five inputs in one deck cost far more than five runs of one. A run stops once its window
# (rising edges of pq from 80 ns, and their least span) has closed.
BENCHES = {
    "convert": ({"neg": -0.2, "pos": 0.2}, "200n", {"edges": "5", "span": "0"}),
    "dc_transfer": ({"a": -0.3, "b": -0.15, "c": 0.0, "d": 0.15, "e": 0.3}, "300n", {"edges": "2", "span": "160e-9"}),
}


def run_point(folder, bench, name, value, stop, window):
    body = (ROOT / "benches/point.sp").read_text()
    keys = {"bench": bench, "name": name, "value": repr(value), "stop": stop, **window}
    for key, text in keys.items():
        body = body.replace("{" + key + "}", text)
    body = body.replace(".include ../cells/", f".include {ROOT}/cells/").replace(".include licq_bench.inc", f".include {ROOT}/benches/licq_bench.inc")
    deck = folder / f"{bench}_{name}.sp"
    deck.write_text(f"LICQ {bench} at {value} V\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    log = folder / f"{bench}_{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    failed = [line for line in log.read_text(errors="replace").split("\n") if line.lstrip().lower().startswith("error")]
    if done.returncode or failed or not (folder / f"{bench}_{name}.data").is_file():
        raise SystemExit(f"ngspice failed at {bench} input {name} ({failed[:1]}); see {log}")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 benches/points.py {{{','.join(BENCHES)}}}")
    bench = argv[0]
    points, stop, window = BENCHES[bench]
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, value in points.items():
        run_point(folder, bench, name, value, stop, window)
    measure.main([bench])


if __name__ == "__main__":
    main(sys.argv[1:])
