#!/usr/bin/env python3
"""Writes doc/datasheet.md from the last sign-off run of signoff/babrx.toml.

usage: make_datasheet.py [--run build/signoff/babrx] [--out doc/datasheet.md]
"""
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
PLOT_CORNER = "ss_hot"
# Everything that a sign-off run reads. The datasheet is written only where these equal the run's
# own commit.
RUN_INPUTS = ("Makefile", "benches", "channel", "circuits", "flow", "meas", "mk", "model", "rtl", "signoff",
              "tb", "tests")
ENERGY = (
    ("txd", "far-end data transmitter of the lane", "vdd_txd"),
    ("lane", "the lane, with the replica clock loads of the other 15", "vdd_lane"),
    ("clk", "clock path: receiver, delay line and spine", "vdd_clk"),
    ("txc", "far-end clock transmitter", "vdd_txc"),
)


class DatasheetError(Exception):
    pass


# RUN
def git(root, *args):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def is_run_input(name, inputs):
    return name in inputs or any(name == entry or name.startswith(entry + "/") for entry in RUN_INPUTS)


def recorded_commit(run, inputs):
    """The commit that bench model recorded as it started, refused where run inputs differed from it."""
    path = run / "spec" / "model" / PLOT_CORNER / "sources.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the run's commit is not known")
    commit, changed = None, []
    for number_line, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(commit|changed) = (.+)", line)
        if not match or (match.group(1) == "commit" and commit is not None):
            raise DatasheetError(f"{path} line {number_line}: '{line}' is not a record of the sources")
        if match.group(1) == "commit":
            commit = match.group(2)
        else:
            changed.append(match.group(2).strip('"'))
    if commit is None or not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path} records no commit (commit = {commit})")
    differing = [name for name in changed if is_run_input(name, inputs)]
    if differing:
        raise DatasheetError(f"the run was made with run inputs differing from its commit {commit[:7]}: "
                             + ", ".join(differing))
    return commit


def check_run(run, root=ROOT):
    """The report, and the commit that the run was made on."""
    report_path = run / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing: run signoff run signoff/babrx.toml first")
    report = json.loads(report_path.read_text())
    if report.get("name") != "babrx":
        raise DatasheetError(f"{report_path} is a report of {report.get('name')}, not babrx")
    # An OPEN run failed only rows that signoff/pending holds, and its datasheet marks them missed.
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"the last run's verdict is {report.get('verdict')}, and only a PASS or an OPEN "
                             "is written up")

    for name, digest in report["inputs"].items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{name} differs from the one that the last run read")

    # The tree may differ from the run's commit in anything but run inputs, such as the docs.
    commit = recorded_commit(run, report["inputs"])
    if subprocess.run(["git", "cat-file", "-e", f"{commit}^{{commit}}"], cwd=root,
                      capture_output=True).returncode != 0:
        raise DatasheetError(f"the run's commit {commit} is not in this repository")
    paths = [*RUN_INPUTS, *report["inputs"]]
    changed = sorted(set(git(root, "diff", "--name-only", commit, "--", *paths).splitlines())
                     | set(git(root, "ls-files", "--others", "--exclude-standard", "--", *paths).splitlines()))
    if changed:
        raise DatasheetError(f"files that a run reads differ from the run's commit {commit[:7]}: "
                             + ", ".join(changed))
    return report, git(root, "rev-parse", "--short", commit)


# ROWS
def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        for number_line, line in enumerate(csv.DictReader(handle), 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number_line}: {line.get('value')} is not a number")
            values.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    return values


def source(row):
    bench = row["figure"].split(".")[0]
    about = row.get("about", "")
    if bench == "flow":
        return "flow"
    if bench in ("logic", "reset"):
        return "RTL simulation"
    if "model against transistor" in about or "(model and schematic)" in about:
        return "model and schematic"
    if "(model" in about or bench == "model":
        return "model"
    return "schematic"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        return "reported"
    if row.get("stretch"):
        parts[-1] += ", stretch"
    return " and ".join(parts)


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def cell(row, value):
    """A row's figure, marked where it misses its limit. Only an OPEN run has such a figure."""
    missed = not row.get("stretch") and (("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))
    return number(value) + (" (missed)" if missed else "")


def split_rows(rows, benches):
    """Rows of the analog corners, and rows of benches that simulate no analog corner (logic and flow)."""
    plain = {bench["name"] for bench in benches if "no_corners" in bench}
    held = [row for row in rows if row["figure"].split(".")[0] not in plain]
    logic = [row for row in rows if row["figure"].split(".")[0] in plain]
    return held, logic


def found_row(row, values):
    found = values.get(row["name"])
    if not found:
        raise DatasheetError(f"row {row['name']} has no figure in the last run")
    return found


def row_table(rows, values):
    lines = ["| Row | What | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        found = found_row(row, values)
        held = row.get("corners", list(CORNERS))
        missing = [corner for corner in held if corner not in found]
        if missing:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
        cells = [cell(row, found[corner][0]) if corner in held else "" for corner in CORNERS]
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source(row)} |")
    return "\n".join(lines)


def logic_table(rows, values):
    """One figure a row: the flow times its slow and fast corners in one run, and the RTL has no corner."""
    lines = ["| Row | What | Limit | Figure | Source |", "|---|---|---|---|---|"]
    for row in rows:
        found = found_row(row, values)
        if len(found) != 1:
            raise DatasheetError(f"row {row['name']} has figures at {', '.join(sorted(found))}, not one")
        (value, _, _), = found.values()
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | {number(value)} | {source(row)} |")
    return "\n".join(lines)


# FIGURES OF BENCH LOGS
def bench_figures(run, bench, corner, names):
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)}, not a number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return found


def energy_table(run):
    names = [f"energy_{key}_pj_per_bit" for key, _, _ in ENERGY] + ["energy_pj_per_bit",
                                                                      "energy_one_lane_pj_per_bit"]
    found = bench_figures(run, "lane", "tt", names)
    lines = ["| Supply | Part | pJ/bit | A lane's share, pJ/bit |", "|---|---|---|---|"]
    for key, part, supply in ENERGY:
        value = found[f"energy_{key}_pj_per_bit"]
        share = value / 16 if key in ("clk", "txc") else value
        lines.append(f"| {supply} | {part} | {value:.4f} | {share:.4f} |")
    lines.append(f"| all | a lane of 16, the row energy | | {found['energy_pj_per_bit']:.4f} |")
    lines.append(f"| all | one lane alone with the whole clock | {found['energy_one_lane_pj_per_bit']:.4f} | |")
    return "\n".join(lines)


# PLOT DATA
SLICERS = ("eh", "el", "oh", "ol")
CONTOURS = ("one_after_one_mv", "zero_after_one_mv", "one_after_zero_mv", "zero_after_zero_mv")
EYE_TOLERANCE_MV = 0.002  # the log holds the eye height to 1 uV


def read_table(path, names):
    """Columns of a table whose first line names them, as the model's tools write it."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [(number_line, line.split()) for number_line, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no rows")
    header = lines[0][1]
    missing = [name for name in names if name not in header]
    if missing or len(set(header)) != len(header):
        raise DatasheetError(f"{path} names {' '.join(header)}, not {' '.join(names)}")
    columns = {name: [] for name in header}
    for number_line, cells in lines[1:]:
        if len(cells) != len(header):
            raise DatasheetError(f"{path} line {number_line}: {len(cells)} values under {len(header)} names")
        for name, cell in zip(header, cells):
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number_line}: {name} is {cell}, not a number")
            columns[name].append(value)
    return columns


def model_eye_data(run, rows, values):
    """The contour and bathtub that bench model's eye scan wrote, held to the eye height of its log and
    to what sign-off judged."""
    folder = run / "spec" / "model" / PLOT_CORNER
    found = bench_figures(run, "model", PLOT_CORNER, ["eye_height_mv", "worst_lane"])
    judged = [row["name"] for row in rows if row["figure"] == "model.eye_height_mv"]
    if not judged:
        raise DatasheetError("no row judges model.eye_height_mv")
    for name in judged:
        value, _, _ = found_row({"name": name}, values).get(PLOT_CORNER, (math.nan, "", ""))
        if not abs(value - found["eye_height_mv"]) <= 1e-6 * abs(value):
            raise DatasheetError(f"row {name} is {value} at {PLOT_CORNER}, but the log's eye height is "
                                 f"{found['eye_height_mv']}")
    contour = read_table(folder / "eye_contour.txt", ("offset_ps",) + CONTOURS)
    bathtub = read_table(folder / "eye_bathtub.txt", ("offset_ps", "log10_ber"))
    if 0.0 not in contour["offset_ps"]:
        raise DatasheetError(f"{folder / 'eye_contour.txt'} has no row at the sampling instant")
    at = contour["offset_ps"].index(0.0)
    opening = min(contour["one_after_one_mv"][at] - contour["zero_after_one_mv"][at],
                  contour["one_after_zero_mv"][at] - contour["zero_after_zero_mv"][at])
    if abs(opening - found["eye_height_mv"]) > EYE_TOLERANCE_MV:
        raise DatasheetError(f"{folder / 'eye_contour.txt'} opens {opening:.3f} mV at the sampling instant, "
                             f"not the {found['eye_height_mv']:.3f} mV of the run's eye height")
    caption = (f"1e-15 contours and bathtub of the worst lane (lane {found['worst_lane']:.0f}) and half at "
               f"{PLOT_CORNER}, eye height {found['eye_height_mv']:.1f} mV (model on the parameters of bench "
               f"model at {PLOT_CORNER}, an estimate with 0.6 ps rms RJ and 2 mV rms noise).")
    return {"contour": contour, "bathtub": bathtub, "caption": caption}


def training_data(run):
    """Lane 0's rows of the trace that bench model's 16-lane training wrote, held to the codes of its log."""
    folder = run / "spec" / "model" / PLOT_CORNER
    codes = [f"{kind}_0_{slicer}" for kind in ("threshold_code", "trim_code") for slicer in SLICERS]
    found = bench_figures(run, "model", PLOT_CORNER, ["training_time_named_us", "training_lanes_done"] + codes)
    columns = [f"{kind}_{slicer}" for kind in ("threshold", "trim") for slicer in SLICERS]
    trace = read_table(folder / "training_trace.txt", ["time_ns", "lane", "done"] + columns)
    rows = [i for i, lane in enumerate(trace["lane"]) if lane == 0]
    if not rows:
        raise DatasheetError(f"{folder / 'training_trace.txt'} has no row of lane 0")
    last = rows[-1]
    if trace["done"][last] != 1:
        raise DatasheetError(f"lane 0 is not done at the end of {folder / 'training_trace.txt'}")
    for code, column in zip(codes, columns):
        if trace[column][last] != found[code]:
            raise DatasheetError(f"lane 0 ends with {column} {trace[column][last]:g} in the training trace, "
                                 f"but {code} is {found[code]:g} in the log")
    caption = (f"Lane 0's threshold and trim codes while the logic trains the 16 lanes at {PLOT_CORNER}, "
               f"{found['training_lanes_done']:.0f} of them done after {found['training_time_named_us']:.2f} us "
               "(RTL in Verilator around the model on the parameters of bench model).")
    return {"lane0": {name: [values[i] for i in rows] for name, values in trace.items()}, "caption": caption}


# SECTIONS OF THE DOCS
def section(path, heading, table_only=True):
    text = (ROOT / path).read_text()
    match = re.search(rf"^{re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"{path} has no section {heading}")
    body = match.group(1).strip()
    if not table_only:
        return body
    tables = re.findall(r"(?:^\|.*\|\n?)+", body + "\n", re.M)
    if not tables:
        raise DatasheetError(f"section {heading} of {path} holds no table")
    return "\n\n".join(table.strip() for table in tables)


def block_diagram():
    body = section("README.md", "## Block diagram", table_only=False)
    match = re.search(r"```\n.*?\n```", body, re.S)
    if not match:
        raise DatasheetError("README.md's block diagram is missing")
    return match.group(0)


def check_ports(template):
    """The lane's and the clock path's port tables name every port of their subcircuits."""
    for cell in ("rx_lane", "clock_path"):
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        match = re.search(rf"^\.subckt {cell} (.*?)\n(?!\+)", text, re.M | re.S)
        if not match:
            raise DatasheetError(f"circuits/{cell}.sp has no subckt {cell}")
        for port in match.group(1).replace("\n+", " ").split():
            base = re.sub(r"\d+$", "", port)
            if not re.search(rf"\b{re.escape(port)}\b|\b{re.escape(base)}\d+\.\.", template):
                raise DatasheetError(f"the datasheet's ports leave out {port} of {cell}")


def check_logic_ports(table):
    """The logic's port table names every port of babrx_logic, with its direction."""
    text = (ROOT / "rtl" / "babrx_logic.sv").read_text()
    header = re.search(r"^module babrx_logic \((.*?)\);", text, re.M | re.S)
    if not header:
        raise DatasheetError("rtl/babrx_logic.sv has no module babrx_logic")
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(?:\[[^\]]*\]\s*)*(\w+)", header.group(1), re.M)
    if not ports:
        raise DatasheetError("no port of babrx_logic was read")
    listed = {}
    for line in table.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        for name in cells[0].split(","):
            listed[name.strip()] = cells[1]
    for direction, name in ports:
        if listed.get(name) != {"input": "in", "output": "out"}[direction]:
            raise DatasheetError(f"the logic's port table gives {name} as {listed.get(name)}, not {direction}")
    extra = set(listed) - {name for _, name in ports}
    if extra:
        raise DatasheetError(f"the logic's port table names {', '.join(sorted(extra))}, which babrx_logic lacks")


def corner_table(limits):
    lines = ["| Corner | Process | Supply (V) | Temperature (°C) | R and C |", "|---|---|---|---|---|"]
    for corner in limits["corner"]:
        scale = corner["params"]["res_scale"]
        spread = "nominal" if scale == 1 else f"{(scale - 1) * 100:+.0f} %"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.3f} | {corner['temp']} | "
                     f"{spread} |")
    return "\n".join(lines)


def wireload_rows(text):
    """Rows of doc/wireload.md's tables that the study holds at its corners."""
    names = ("name", "figure", "corner", "held", "once", "twice", "move", "unit", "limit", "margin_once",
             "margin_twice")
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 13 and cells[3] == "yes":
            rows.append(dict(zip(names, cells)))
    if not rows:
        raise DatasheetError("doc/wireload.md holds no row held at a corner of its study")
    return rows


def wireload(text):
    """The doubled-wire study's provenance and the moves of the rows that it holds, from doc/wireload.md."""
    results = re.search(r"^## Results\n\n(.*?)\n\n", text, re.M | re.S)
    if not results:
        raise DatasheetError("doc/wireload.md has no Results section")
    lines = ["| Row | Corner | 1x | 2x | Move | Unit | Margin 1x | Margin 2x |", "|---|---|---|---|---|---|---|---|"]
    for row in wireload_rows(text):
        lines.append("| " + " | ".join(row[key] for key in ("name", "corner", "once", "twice", "move", "unit",
                                                            "margin_once", "margin_twice")) + " |")
    return results.group(1).strip() + "\n\n" + "\n".join(lines)


def plots(made, commit):
    lines = []
    for name, caption, run in made:
        where = (f"From the sign-off run named at the top, on commit {commit}." if run == "signoff"
                 else "From the doubled-wire study named under Wire load.")
        lines += [f"![{name}](plots/{name})", "", f"{caption} {where}", ""]
    return "\n".join(lines).strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "babrx"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    run = Path(args.run)

    report, commit = check_run(run)
    values = read_values(run)
    limits = tomllib.loads((ROOT / "signoff" / "babrx.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "babrx.toml").read_text())
    spec_rows, spec_logic = split_rows(limits["spec"], config["bench"])
    project_rows, project_logic = split_rows(config["spec"], config["bench"])
    counts = {value for value, _, _ in values.get("prbs_bits", {}).values()}
    if len(counts) != 1:
        raise DatasheetError(f"the transistor lane compared {sorted(counts)} bits at its corners")
    bits = counts.pop()

    eye, training = model_eye_data(run, spec_rows + project_rows, values), training_data(run)

    # Only the plots need matplotlib, so the tests of this file run without it.
    import make_plots
    study = (ROOT / "doc" / "wireload.md").read_text()
    try:
        made = make_plots.draw(run, Path(args.out).parent / "plots", PLOT_CORNER, wireload_rows(study), eye,
                               training)
    except make_plots.PlotError as error:
        raise DatasheetError(f"plots: {error}")

    release = " --release" if report.get("release") else ""
    template = (ROOT / "datasheet" / "template.md").read_text()
    check_ports(template)
    logic_ports = section("doc/logic.md", "## Ports")
    check_logic_ports(logic_ports)
    fills = {
        "RUN": f"`signoff run signoff/babrx.toml{release}` on commit {commit}, whose last line was SIGNOFF "
               + report["verdict"] + ("" if report["verdict"] == "PASS" else
                                      " (a figure marked missed is open in signoff/pending, with its reason)"),
        "BLOCK_DIAGRAM": block_diagram(),
        "CORNERS": corner_table(limits),
        "LOGIC_PORTS": logic_ports,
        "REGISTERS": section("doc/logic.md", "## Registers"),
        "SPEC_ROWS": row_table(spec_rows, values),
        "SPEC_LOGIC": logic_table(spec_logic, values),
        "PROJECT_ROWS": row_table(project_rows, values),
        "PROJECT_LOGIC": logic_table(project_logic, values),
        "BITS": f"{bits:.0f}",
        "ENERGY": energy_table(run),
        "WIRELOAD": wireload(study),
        "PLOTS": plots(made, commit),
    }
    text = template
    for key, fill in fills.items():
        if "{{" + key + "}}" not in text:
            raise DatasheetError(f"the template has no place for {key}")
        text = text.replace("{{" + key + "}}", fill)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"the template's {left[0]} is not filled")
    first = ("<!-- Generated by datasheet/make_datasheet.py from build/signoff/babrx/report.json of the run on "
             f"commit {commit}; edit datasheet/template.md or the generator, not this file. -->\n")
    Path(args.out).write_text(first + text)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
