#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLICERS = ("eh", "el", "oh", "ol")
LANES = range(16)
AT_ONCE = 2                    # lanes at once, each on one core; OFFSET_SEEDS_JOBS overrides


def after_limit():
    limits = tomllib.loads((ROOT / "signoff" / "babrx.limits.toml").read_text())
    for row in limits.get("spec", []):
        if row.get("name") == "offset_after_trim":
            return float(row["max"])
    raise SystemExit("offset_seeds: no row offset_after_trim in the limits")


def run_lane(corner, out, lane):
    folder = out / f"lane{lane}"
    environment = dict(os.environ, OFFSET_LANE=str(lane), OFFSET_RANGE="0", OFFSET_JOBS="1")
    with open(out / f"lane{lane}.log", "w") as log:
        subprocess.run(["signoff", "sim", "signoff/babrx.toml", "offset", "--corner", corner, "--out", str(folder)],
                       cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    figures = {}
    command_log = folder / "spec" / "offset" / corner / "command.log"
    if command_log.exists():
        for line in command_log.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    return figures


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    at_once = int(os.environ.get("OFFSET_SEEDS_JOBS") or AT_ONCE)
    if at_once < 1:
        raise SystemExit("offset_seeds: OFFSET_SEEDS_JOBS must be at least 1")
    out = ROOT / "build" / "offset-seeds" / corner
    out.mkdir(parents=True, exist_ok=True)
    limit = after_limit()

    with ThreadPoolExecutor(max_workers=at_once) as pool:
        results = list(pool.map(lambda lane: run_lane(corner, out, lane), LANES))

    header = ["lane"] + [f"before {s} (mV)" for s in SLICERS] + [f"trim {s}" for s in SLICERS] + \
        [f"after {s} (mV)" for s in SLICERS] + ["worst after (mV)", "result"]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    failures = 0
    for lane, figures in zip(LANES, results):
        names = [f"before_{s}_mv" for s in SLICERS] + [f"trim_{s}" for s in SLICERS] + \
            [f"after_{s}_mv" for s in SLICERS] + ["after_trim_mv"]
        if str(lane) != figures.get("lane") or any(name not in figures for name in names):
            rows.append(f"| {lane} |" + " |" * (len(header) - 2) + " no result, see lane{lane}.log |")
            failures += 1
            continue
        worst = float(figures["after_trim_mv"])
        verdict = "pass" if worst <= limit else "fail"
        failures += verdict != "pass"
        cells = [str(lane)] + [f"{float(figures[name]):.2f}" for name in names[:4]] + \
            [figures[name] for name in names[4:8]] + [f"{float(figures[name]):.2f}" for name in names[8:]] + [verdict]
        rows.append("| " + " | ".join(cells) + " |")

    table = "\n".join(rows) + "\n"
    (out / "table.md").write_text(table)
    print(table, end="")
    print(f"offset seeds at {corner}: {len(LANES) - failures} of {len(LANES)} lanes within {limit:g} mV")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
