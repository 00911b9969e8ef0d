import re
import sys
from collections import defaultdict
from pathlib import Path

# CPU MINUTES ALONE, FROM THE PLAN'S TABLE
PLAN = {
    "convert": 40, "startup": 15, "dc_transfer": 35, "power": 2, "trim": 30, "amp_loop": 1,
    "block benches and analog configurations": 15, "model": 15, "trim_rtl, trim_flow": 8, "planted faults": 15,
}
LINE = {"comparator_delay": "block benches and analog configurations", "delay_line_codes": "block benches and analog configurations",
        "sampler_delay": "block benches and analog configurations", "trim_rtl": "trim_rtl, trim_flow", "trim_flow": "trim_rtl, trim_flow"}
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = +([\d.]+)")


def bench_of(log, folder):
    parts = log.relative_to(folder).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts) - 1:
        return parts[parts.index("spec") + 1]
    return None


def main(folder):
    folder = Path(folder)
    seconds, runs, unfinished = defaultdict(float), defaultdict(int), []
    logs = [log for log in sorted(folder.rglob("*.log")) if bench_of(log, folder)]
    if not logs:
        raise SystemExit(f"no run logs under {folder}")
    for log in logs:
        text = log.read_text(errors="replace")
        if "Circuit:" not in text:
            continue
        found = ANALYSIS.findall(text)
        bench = bench_of(log, folder)
        line = "planted faults" if "fault" in str(log.relative_to(folder)) else LINE.get(bench, bench)
        if not found:
            unfinished.append(log)
            continue
        seconds[line] += float(found[-1])
        runs[line] += 1
    print(f"{'line of the plan':42} {'runs':>5} {'minutes':>8} {'plan':>6}")
    for line in sorted(set(PLAN) | set(seconds)):
        plan = PLAN.get(line)
        print(f"{line:42} {runs[line]:5d} {seconds[line] / 60:8.1f} {plan if plan else '-':>6}")
    print(f"{'total':42} {sum(runs.values()):5d} {sum(seconds.values()) / 60:8.1f} {sum(PLAN.values()):6d}")
    print("minutes are ngspice's analysis time, taken under the load of the whole run")
    for log in unfinished:
        print(f"{log}: no analysis time in the log (the run did not finish, or its deck prints none), left out of the table")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
