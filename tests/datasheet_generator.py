#!/usr/bin/env python3
import hashlib
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test-datasheet"
REPO = ROOT / "build" / "test-datasheet-repo"
CASES = ROOT / "tests" / "cases" / "datasheet" / "model_ss_hot"

spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "datasheet" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

sys.path.insert(0, str(ROOT / "benches"))
import link  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "common"))
from checks import check, finish  # noqa: E402


def raises(call, words=""):
    try:
        call()
    except datasheet.DatasheetError as error:
        return words in str(error)
    return False


def write_run(report=None, values=None, log=None):
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "spec" / "lane" / "tt").mkdir(parents=True)
    if report is not None:
        (WORK / "report.json").write_text(json.dumps(report))
    if values is not None:
        (WORK / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
            f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in values))
    if log is not None:
        (WORK / "spec" / "lane" / "tt" / "command.log").write_text(log)


# REPORT
write_run()
check("missing report fails", raises(lambda: datasheet.check_run(WORK), "missing"))
write_run({"name": "nokit_rx", "verdict": "PASS", "inputs": {}})
check("report of another design fails", raises(lambda: datasheet.check_run(WORK), "nokit_rx"))
write_run({"name": "babrx", "verdict": "FAIL", "inputs": {}})
check("report of a failed run fails", raises(lambda: datasheet.check_run(WORK), "FAIL"))
slicer = ROOT / "circuits" / "slicer.sp"
digest = hashlib.sha256(slicer.read_bytes()).hexdigest()
write_run({"name": "babrx", "verdict": "PASS", "inputs": {"circuits/slicer.sp": digest[::-1]}})
check("report of another slicer netlist fails", raises(lambda: datasheet.check_run(WORK), "circuits/slicer.sp"))
write_run({"name": "babrx", "verdict": "OPEN", "inputs": {"circuits/slicer.sp": digest[::-1]}})
check("an open report passes its verdict", raises(lambda: datasheet.check_run(WORK), "circuits/slicer.sp"))
held = {"name": "held", "figure": "lane.held_mv", "min": -1, "max": 1}
check("a met figure is not marked", datasheet.cell(held, 0.5) == "0.5" and datasheet.cell(held, -1.0) == "-1")
check("a figure beyond its limit is marked missed",
      datasheet.cell(held, 1.13) == "1.13 (missed)" and datasheet.cell(held, -1.2) == "-1.2 (missed)")
check("a stretch figure is not marked", datasheet.cell(dict(held, stretch=True), 1.13) == "1.13")

# RUN'S COMMIT
# A small repository stands for the project: the run is made on its first commit, with a doc edited
# at the time, and the record is written by the bench's own function.
def in_repo(*args):
    return subprocess.run(["git", "-c", "user.name=datasheet test", "-c", "user.email=test@localhost",
                           "-c", "commit.gpgsign=false", *args], cwd=REPO, check=True, capture_output=True,
                          text=True).stdout.strip()


shutil.rmtree(REPO, ignore_errors=True)
for name, text in (("circuits/slicer.sp", "* slicer\n"), ("benches/link.py", "print(1)\n"),
                   ("doc/lane.md", "# Lane\n"), (".gitignore", "build/\n")):
    (REPO / name).parent.mkdir(parents=True, exist_ok=True)
    (REPO / name).write_text(text)
in_repo("init", "-q")
in_repo("add", "-A")
in_repo("commit", "-q", "-m", "Run inputs")
run_commit = in_repo("rev-parse", "HEAD")
run_short = in_repo("rev-parse", "--short", "HEAD")
repo_run = REPO / "build" / "signoff" / "babrx"
record_folder = repo_run / "spec" / "model" / "ss_hot"
record_folder.mkdir(parents=True)
(repo_run / "report.json").write_text(json.dumps({"name": "babrx", "verdict": "PASS", "inputs": {
    "circuits/slicer.sp": hashlib.sha256(b"* slicer\n").hexdigest()}}))
(REPO / "doc" / "lane.md").write_text("# Lane\n\nEdited while the run was made.\n")
(REPO / "doc" / "draft.md").write_text("# Draft\n")
link.write_sources(REPO, record_folder)
record = (record_folder / "sources.txt").read_text()
check("the bench records its commit and the files changed", f"commit = {run_commit}\n" in record
      and "changed = doc/lane.md\n" in record and "changed = doc/draft.md\n" in record
      and record.count("changed =") == 2, record)

in_repo("commit", "-q", "-a", "-m", "Docs after the run")
_, named = datasheet.check_run(repo_run, REPO)
check("a docs-only commit after the run names the run's commit",
      named == run_short and named != in_repo("rev-parse", "--short", "HEAD"), named)

(REPO / "benches" / "link.py").write_text("print(2)\n")
check("an uncommitted change to a run input fails",
      raises(lambda: datasheet.check_run(repo_run, REPO), "benches/link.py"))
in_repo("commit", "-q", "-a", "-m", "Bench after the run")
check("a run input committed after the run fails",
      raises(lambda: datasheet.check_run(repo_run, REPO), "benches/link.py"))
(REPO / "benches" / "link.py").write_text("print(1)\n")
in_repo("commit", "-q", "-a", "-m", "Bench as before")
check("a run input changed and changed back names the run's commit",
      datasheet.check_run(repo_run, REPO)[1] == run_short)
(REPO / "benches" / "extra.py").write_text("print(3)\n")
check("a new file among the run inputs fails", raises(lambda: datasheet.check_run(repo_run, REPO), "benches/extra.py"))
(REPO / "benches" / "extra.py").unlink()
(REPO / "circuits" / "slicer.sp").write_text("* another slicer\n")
check("a netlist that the report hashed differently fails",
      raises(lambda: datasheet.check_run(repo_run, REPO), "circuits/slicer.sp"))
(REPO / "circuits" / "slicer.sp").write_text("* slicer\n")

(record_folder / "sources.txt").write_text(f"commit = {run_commit}\nchanged = circuits/slicer.sp\n")
check("a run made with a run input changed fails",
      raises(lambda: datasheet.check_run(repo_run, REPO),
             f"made with run inputs differing from its commit {run_commit[:7]}: circuits/slicer.sp"))
(record_folder / "sources.txt").write_text(f"commit = {'0' * 40}\n")
check("a commit that the repository lacks fails",
      raises(lambda: datasheet.check_run(repo_run, REPO), "not in this repository"))
(record_folder / "sources.txt").write_text(f"commit = {run_commit}\ncommit = {run_commit}\n")
check("a record of two commits fails", raises(lambda: datasheet.check_run(repo_run, REPO), "line 2"))
link.write_sources(REPO / "doc", record_folder)
check("a folder inside the work tree records no commit",
      (record_folder / "sources.txt").read_text().startswith("commit = unknown\n")
      and raises(lambda: datasheet.check_run(repo_run, REPO), "records no commit"))
(record_folder / "sources.txt").unlink()
check("a run without its record fails", raises(lambda: datasheet.check_run(repo_run, REPO), "sources.txt"))
shutil.rmtree(REPO, ignore_errors=True)

# PLOT DATA
def model_folder(**changes):
    """The hand-made bench model folder in a fresh run, with files replaced (text) or left out (None)."""
    shutil.rmtree(WORK, ignore_errors=True)
    folder = WORK / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    for case in CASES.iterdir():
        name = "command.log" if case.name == "command_log.txt" else case.name
        shutil.copyfile(case, folder / name)
    for name, text in changes.items():
        path = folder / name.replace("_txt", ".txt").replace("_log", ".log")
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
    return folder


log_text = (CASES / "command_log.txt").read_text()
logged = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log_text, re.M)}
eye_rows = [{"name": "eye_height", "figure": "model.eye_height_mv"}, {"name": "delay", "figure": "slicer.clk_to_q_ps"}]
judged = {"eye_height": {"ss_hot": (60.613, "mV", "schematic"), "tt": (75.1, "mV", "schematic")}}
model_folder()
eye = datasheet.model_eye_data(WORK, eye_rows, judged)
check("the eye caption gives the log's eye height", f"eye height {logged['eye_height_mv']:.1f} mV" in eye["caption"],
      eye["caption"])
check("the eye caption names the log's worst lane", f"(lane {logged['worst_lane']:.0f})" in eye["caption"],
      eye["caption"])
check("the contour and bathtub are the run's tables", eye["contour"]["zero_after_zero_mv"][2] == 79.387
      and eye["bathtub"]["log10_ber"][2] == -40.0 and len(eye["contour"]["offset_ps"]) == 5)
model_folder(command_log=log_text.replace("eye_height_mv = 60.613", "eye_height_mv = 121.226"))
check("a contour of another eye height fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "121.226"))
contour_text = (CASES / "eye_contour.txt").read_text()
model_folder(eye_contour_txt=contour_text.replace("one_after_zero_mv zero_after_zero_mv",
                                                  "zero_after_zero_mv one_after_zero_mv"))
check("a contour with the slicers swapped fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "opens"))
model_folder(eye_contour_txt=contour_text.replace("7.93870000e+01", "7.9387000O+01"))
check("a garbled contour fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "line 4"))
model_folder(eye_contour_txt=None)
check("a run without the eye contour fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "eye_contour.txt"))
model_folder(eye_bathtub_txt=None)
check("a run without the bathtub fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "eye_bathtub.txt"))
model_folder()
check("an eye height that sign-off judged otherwise fails", raises(lambda: datasheet.model_eye_data(
    WORK, eye_rows, {"eye_height": {"ss_hot": (121.226, "mV", "schematic")}}), "121.226"))
check("an eye height that sign-off did not judge at the corner fails", raises(lambda: datasheet.model_eye_data(
    WORK, eye_rows, {"eye_height": {"tt": (60.613, "mV", "schematic")}}), "eye_height"))
check("rows without the eye height fail", raises(lambda: datasheet.model_eye_data(WORK, eye_rows[1:], judged),
                                                 "model.eye_height_mv"))
model_folder(command_log=log_text.replace("worst_lane = 3\n", ""))
check("a log without the worst lane fails", raises(lambda: datasheet.model_eye_data(WORK, eye_rows, judged), "worst_lane"))

model_folder()
training = datasheet.training_data(WORK)
check("the training caption gives the log's time and lanes",
      f"{logged['training_lanes_done']:.0f} of them done after {logged['training_time_named_us']:.2f} us"
      in training["caption"], training["caption"])
check("lane 0's rows of the trace alone", training["lane0"]["lane"] == [0.0] * 5
      and training["lane0"]["threshold_ol"] == [64.0, 64.0, 80.0, 52.0, 52.0], str(training["lane0"]))
model_folder(command_log=log_text.replace("trim_code_0_ol = 9", "trim_code_0_ol = -9"))
check("a trace that ends on other codes than the log fails", raises(lambda: datasheet.training_data(WORK), "trim_ol"))
trace_text = (CASES / "training_trace.txt").read_text()
model_folder(training_trace_txt=trace_text.replace("5804 0 0 1 0", "5804 0 0 0 1"))
check("a trace in which lane 0 is not done fails", raises(lambda: datasheet.training_data(WORK), "not done"))
model_folder(training_trace_txt="\n".join(line for line in trace_text.splitlines()
                                          if line.split()[1] != "0") + "\n")
check("a trace without lane 0 fails", raises(lambda: datasheet.training_data(WORK), "no row of lane 0"))
model_folder(training_trace_txt=trace_text.replace("5486 0 0 0 0 63", "5486 0 0 0 63"))
check("a short row of the trace fails", raises(lambda: datasheet.training_data(WORK), "line 7"))
model_folder(training_trace_txt=None)
check("a run without the training trace fails", raises(lambda: datasheet.training_data(WORK), "training_trace.txt"))

# ROWS
rows = [{"name": "delay", "figure": "slicer.clk_to_q_ps", "max": 60, "unit": "ps", "corners": ["ss_hot", "ss_cold"],
         "about": "clock edge to latch output (schematic)"},
        {"name": "eye", "figure": "model.eye_height_mv", "min": 40, "unit": "mV", "about": "eye height"},
        {"name": "before", "figure": "offset.before_trim_mv", "stretch": True, "about": "reported offset"}]
write_run(values=[("delay", "ss_hot", 41.5, "ps"), ("delay", "ss_cold", 40.25, "ps")]
          + [("eye", corner, 60 + k, "mV") for k, corner in enumerate(datasheet.CORNERS)]
          + [("before", corner, 19.0, "mV") for corner in datasheet.CORNERS])
values = datasheet.read_values(WORK)
table = datasheet.row_table(rows, values)
lines = table.splitlines()
check("one line a row under the header", len(lines) == 5, table)
check("figures at the held corners only", "| at most 60 ps |  | 41.5 | 40.25 |  |  | schematic |" in lines[2], lines[2])
check("every corner of a row held at all", "| 60 | 61 | 62 | 63 | 64 | model |" in lines[3], lines[3])
check("a row without a limit is reported, not a stretch", "| reported |" in lines[4], lines[4])
short = dict(values)
short["eye"] = {corner: found for corner, found in values["eye"].items() if corner != "ff_cold"}
check("a corner without its figure fails", raises(lambda: datasheet.row_table(rows, short), "ff_cold"))
check("a row without any figure fails", raises(lambda: datasheet.row_table(rows, {}), "delay"))
write_run(values=[("delay", "ss_hot", "41.5.2", "ps")])
check("a garbled value fails", raises(lambda: datasheet.read_values(WORK), "41.5.2"))
check("limit with both ends", datasheet.limit_text({"min": 8, "max": 8.3, "unit": "dB"}) == "at least 8 dB and at most 8.3 dB")
check("a stretch limit says so", datasheet.limit_text({"max": 50, "unit": "ps", "stretch": True}) == "at most 50 ps, stretch")
check("model rows by bench", datasheet.source({"figure": "model.training_time_us", "about": ""}) == "model")
check("flow rows by bench", datasheet.source({"figure": "flow.hold_slack_ns", "about": ""}) == "flow")
check("rows of both by their text",
      datasheet.source({"figure": "model.trim_difference_steps", "about": "codes (model and schematic)"})
      == "model and schematic")

# LOGIC ROWS
benches = [{"name": "flow", "no_corners": "slow and fast in one run"}, {"name": "slicer"}, {"name": "logic",
                                                                                        "no_corners": "RTL"}]
logic_rows = [{"name": "hold", "figure": "flow.hold_slack_ns", "min": 0, "unit": "ns", "about": "hold slack"},
              {"name": "checks", "figure": "logic.failed_checks", "max": 0, "about": "failed checks"}]
held, plain = datasheet.split_rows(rows + logic_rows, benches)
check("rows of benches without corners apart", [row["name"] for row in plain] == ["hold", "checks"]
      and [row["name"] for row in held] == ["delay", "eye", "before"], f"{held} {plain}")
write_run(values=[("hold", "tt", 0.0196, "ns"), ("checks", "tt", 0, "")])
table = datasheet.logic_table(plain, datasheet.read_values(WORK))
check("one figure a logic row", "| hold | hold slack | at least 0 ns | 0.0196 | flow |" in table, table)
check("the logic testbench is RTL simulation", "| checks | failed checks | at most 0 | 0 | RTL simulation |" in table,
      table)
write_run(values=[("hold", "tt", 0.0196, "ns"), ("hold", "ss_hot", 0.02, "ns"), ("checks", "tt", 0, "")])
check("a logic row with two figures fails",
      raises(lambda: datasheet.logic_table(plain, datasheet.read_values(WORK)), "hold"))

# PORTS
ports = datasheet.section("doc/logic.md", "## Ports")
datasheet.check_logic_ports(ports)
check("the logic's port table matches babrx_logic", True)
check("a port of the wrong direction fails",
      raises(lambda: datasheet.check_logic_ports(ports.replace("| rst_n | in |", "| rst_n | out |")), "rst_n"))
check("a port left out fails",
      raises(lambda: datasheet.check_logic_ports("\n".join(line for line in ports.splitlines()
                                                          if not line.startswith("| skew_code"))), "skew_code"))

# ENERGY
log = "\n".join(["energy_txd_pj_per_bit = 0.2", "energy_lane_pj_per_bit = 0.05", "energy_clk_pj_per_bit = 0.16",
                 "energy_txc_pj_per_bit = 0.32", "energy_pj_per_bit = 0.28", "energy_one_lane_pj_per_bit = 0.73"])
write_run(log=log + "\n")
energy = datasheet.energy_table(WORK)
check("shared supplies are split over 16 lanes", "| vdd_clk |" in energy and "| 0.1600 | 0.0100 |" in energy, energy)
check("a lane's own supply is not split", "| 0.0500 | 0.0500 |" in energy, energy)
write_run(log="energy_txd_pj_per_bit = 0.2\n")
check("a log without the split fails", raises(lambda: datasheet.energy_table(WORK), "energy_lane_pj_per_bit"))
write_run(log=log.replace("0.16", "nan?") + "\n")
check("a garbled figure fails", raises(lambda: datasheet.energy_table(WORK), "energy_clk_pj_per_bit"))

# WIRE LOAD
study = """# Doubled wire load

## Results

The tables below were written on a named day by `make wireload2x`.

| Row | Figure | Corner | Held | 1x | 2x | Move | Unit | Limit | Margin 1x | Margin 2x | At 1x | At 2x |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| latch_delay | slicer.clk_to_q_ps | ss_hot | yes | 41.342 | 46.332 | +4.99 | ps | at most 60 | 18.658 | 13.668 | met | met |
| latch_delay | slicer.clk_to_q_ps | ff_hot | no | 21.855 | 23.877 | +2.021 | ps | at most 60 | 38.145 | 36.123 | met | met |
"""
moves = datasheet.wireload(study)
check("the study's provenance comes first", moves.startswith("The tables below were written on a named day"), moves)
check("held rows with their margins", "| latch_delay | ss_hot | 41.342 | 46.332 | +4.99 | ps | 18.658 | 13.668 |" in moves,
      moves)
check("rows not held at a corner left out", "ff_hot" not in moves, moves)
check("a study without results fails", raises(lambda: datasheet.wireload(study.replace("## Results", "## Runs")),
                                             "Results"))
check("a study without a held row fails", raises(lambda: datasheet.wireload(study.replace("| yes |", "| no |")),
                                                "no row held"))

# PLOT PACKAGES
# Python without its site packages stands for a machine where matplotlib is not installed.
plotting = subprocess.run([sys.executable, "-S", "-c", "import make_plots"], cwd=ROOT / "datasheet",
                          capture_output=True, text=True)
check("plots without matplotlib fail loudly", plotting.returncode != 0 and "matplotlib" in plotting.stderr,
      plotting.stderr)

shutil.rmtree(WORK, ignore_errors=True)
finish()
