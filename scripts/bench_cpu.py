"""Prints the ngspice analysis time of each bench of the last sign-off runs, against the budget."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# CPU MINUTES A BENCH MAY TAKE IN ONE WHOLE RUN
BUDGET = {"convert": 35, "startup": 15, "dc_transfer": 25, "power": 2, "trim": 32, "amp_loop": 1}


def main(folder):
    seconds, runs = defaultdict(float), defaultdict(int)
    logs = sorted(Path(folder).glob("*/spec/*/*/run.log")) + sorted(Path(folder).glob("*/spec/*/*/dc_transfer_*.log"))
    if not logs:
        raise SystemExit(f"no run logs under {folder}")
    for log in logs:
        found = re.findall(r"Total analysis time \(seconds\) = +([\d.]+)", log.read_text(errors="replace"))
        if not found:
            print(f"{log}: no analysis time, the run did not finish")
            continue
        name = f"{log.parts[-5]}:{log.parts[-3]}"
        seconds[name] += float(found[-1])
        runs[name] += 1
    print(f"{'bench':40} {'runs':>5} {'minutes':>8} {'budget':>7}")
    for name in sorted(seconds):
        bench = name.split(":")[1]
        budget = BUDGET.get(bench)
        print(f"{name:40} {runs[name]:5d} {seconds[name] / 60:8.1f} {budget if budget else '-':>7}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
