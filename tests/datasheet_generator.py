#!/usr/bin/env python3
import hashlib
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test-datasheet"

spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "datasheet" / "make_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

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
check("report without a pass fails", raises(lambda: datasheet.check_run(WORK), "FAIL"))
slicer = ROOT / "circuits" / "slicer.sp"
digest = hashlib.sha256(slicer.read_bytes()).hexdigest()
write_run({"name": "babrx", "verdict": "PASS", "inputs": {"circuits/slicer.sp": digest[::-1]}})
check("report of another slicer netlist fails", raises(lambda: datasheet.check_run(WORK), "circuits/slicer.sp"))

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
