#!/usr/bin/env python3
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import threshold  # noqa: E402

CASES = ROOT / "tests" / "cases" / "threshold"
WORK = ROOT / "build" / "test-threshold"
VDD = 0.7
LSB = VDD * 3 / 7 / 128 * 1000

sys.path.insert(0, str(ROOT / "tests" / "common"))
from checks import check, finish  # noqa: E402


def raises(label, call):
    try:
        call()
    except threshold.BenchError as error:
        check(label, True)
        return str(error)
    check(label, False, "no error raised")
    return ""


# LOG FIGURES
found = threshold.figures("a = 1.5\nb = -2e-3\n", ["a", "b"], "case")
check("figures read in order", found == {"a": 1.5, "b": -0.002}, str(found))
raises("a missing figure fails", lambda: threshold.figures("a = 1\n", ["a", "b"], "case"))
raises("a repeated figure fails", lambda: threshold.figures("a = 1\na = 2\n", ["a"], "case"))
raises("a garbled figure fails", lambda: threshold.figures("a = 1.2.3\n", ["a"], "case"))
raises("a nan figure fails", lambda: threshold.figures("a = nan\n", ["a"], "case"))


# DAC SWEEP ON STAND-INS
def sweep_on_stubs():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    (WORK / "header.sp").write_text(".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n")
    shutil.copy(CASES / "stubs.sp", WORK / "stubs.sp")
    prelude = "threshold sweep on stand-ins\n.include header.sp\n.include stubs.sp\n"
    (WORK / "sweep.sp").write_text(threshold.dac_sweep_deck(prelude, VDD))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=WORK, capture_output=True, text=True)
    return result.stdout + result.stderr


log = sweep_on_stubs()
try:
    levels = threshold.sweep_levels(log)
except threshold.BenchError as error:
    levels = None
    check("stand-in sweep is read", False, str(error))
if levels:
    worst = max(abs(levels[s]["ref"][c] - LSB * c) for s in threshold.SETTINGS for c in range(128))
    check("stand-in DAC reads code x LSB at every code and setting", worst < 0.01, f"worst {worst:.4f} mV")
    middle = max(abs(levels[s]["mid"][c] - 150.0) for s in threshold.SETTINGS for c in range(128))
    check("stand-in vref_mid reads 3/14 of vdd", middle < 0.005, f"worst {middle:.4f} mV")
    rest = [levels[s]["rest"] for s in threshold.SETTINGS]
    check("stand-in vref_mid at rest reads 3/14 of vdd", max(abs(r - 150.0) for r in rest) < 0.005, f"{rest}")
    model = threshold.model_levels(levels)
    check("model levels are the stand-in DAC's", abs(model[77] - 77 * LSB) < 0.005, f"{model[77]:.4f}")
raises("a sweep without its end fails", lambda: threshold.sweep_levels(log.replace("sweep_done", "")))
raises("a sweep with one code missing fails",
       lambda: threshold.sweep_levels(re.sub(r"^sweep_ref_ends_93 = .*$", "", log, flags=re.M)))
raises("a sweep without vref_mid at rest fails",
       lambda: threshold.sweep_levels(re.sub(r"^sweep_rest_complement = .*$", "", log, flags=re.M)))
raises("a garbled vref_mid at rest fails",
       lambda: threshold.sweep_levels(re.sub(r"^sweep_rest_ends = .*$", "sweep_rest_ends = 1.4.2", log, flags=re.M)))
check("the other DACs take the complement", threshold.other_code("complement", 5) == 122)
check("the other DACs take their ends", [threshold.other_code("ends", c) for c in (6, 7)] == [0, 127])
source = threshold.pad_source(VDD, 0.1)
check("pad source puts the shelf output at the level",
      abs(VDD * 3 / 14 + 0.75 * (source / 2 - VDD * 3 / 14) - 0.1) < 1e-12, f"{source}")


# TRIP POINT
def linear_samples(trip, levels, slope=30.0):
    return [(x, tuple(slope * (x - trip) * k for k in (0.25, 0.5, 0.75, 1.0)), x > trip) for x in levels]


samples = linear_samples(0.1234, [0.1200, 0.1231, 0.1238, 0.1300])
point, span = threshold.trip_point(samples, "case")
check("trip point of a linear early difference", abs(point - 0.1234) < 1e-9, f"{point}")
check("span is the closest pair", abs(span - 0.0007) < 1e-9, f"{span}")
point_reversed, _ = threshold.trip_point(list(reversed(samples)), "case")
check("trip point does not depend on the order of samples", point_reversed == point)
raises("all decisions high fails", lambda: threshold.trip_point(linear_samples(0.0, [0.1, 0.2]), "case"))
raises("all decisions low fails", lambda: threshold.trip_point(linear_samples(1.0, [0.1, 0.2]), "case"))
raises("a high decision far below a low one fails",
       lambda: threshold.trip_point([(0.1010, (0.01,) * 4, False), (0.1000, (-0.01,) * 4, True)], "case"))
point, span = threshold.trip_point([(0.10005, (0.001,) * 4, False), (0.1000, (0.003,) * 4, True)], "case")
check("a slight disorder is kept between the two", 0.1 <= point <= 0.10005 and span < 0, f"{point} {span}")
late = [(0.1000, (-0.01, -0.02, -0.04, -0.3), False), (0.1010, (0.01, 0.02, 0.06, 0.4), True)]
point, _ = threshold.trip_point(late, "case")
check("a saturated late difference gives way to an earlier one", abs(point - 0.1004) < 1e-9, f"{point}")
saturated = [(0.1000, (-0.3,) * 4, False), (0.1010, (0.4,) * 4, True)]
point, _ = threshold.trip_point(saturated, "case")
check("with every difference saturated the trip point is halfway", abs(point - 0.1005) < 1e-9, f"{point}")

step_up = threshold.next_target([(0.100, (-0.06,) * 4, False)], 0.0)
step_down = threshold.next_target([(0.100, (0.06,) * 4, True)], 0.0)
check("a low decision steps the input up, a high one down", step_up > 0.100 > step_down, f"{step_up} {step_down}")
check("a step from one side aims past the zero of the early difference",
      abs(step_up - (0.100 + threshold.OVERSHOOT * 0.06 / threshold.NOMINAL_SLOPE)) < 1e-12, f"{step_up}")
step_saturated = threshold.next_target([(0.100, (0.5,) * 4, True)], 0.0)
check("a saturated difference steps by a fixed amount", abs(step_saturated - (0.100 - threshold.SATURATED_STEP)) < 1e-12,
      f"{step_saturated}")
inside = threshold.next_target(linear_samples(0.2003, [0.2, 0.201]), 0.0)
check("a bracketed target is the crossing", abs(inside - 0.2003) < 1e-9, f"{inside}")


# TRIP SEARCH ON A SLICER STAND-IN
class StandIn:
    """Answers trip decks as slicers with known trip points would, after a known kickback lift."""

    def __init__(self, vdd, trips, lifts):
        self.vdd, self.trips, self.lifts, self.runs = vdd, trips, lifts, 0

    def run(self, name, build, marker):
        self.runs += 1
        text = build("", threshold.MAX_STEP)
        line = re.search(r"^Vpad pad_source 0 pwl\((.*)\)$", text, re.M).group(1).split()
        values = [float(v) for v in line[1::2]]
        sources = [values[0]] + values[2::2]
        codes = {key: int("".join("1" if node == "vdd" else "0" for node in
                                  re.search(rf"^Xdac_{key} vref_hi (.*) ref_{key} ", text, re.M).group(1).split()), 2)
                 for key in threshold.SLICERS}
        centre = self.vdd * 3 / 14
        entries = [entry for slot in threshold.SEQUENCE for entry in slot]
        log = "".join(f"ref_level_{key} = {threshold.nominal_ref(self.vdd, codes[key]):.9f}\n"
                      for key in threshold.SLICERS)
        for entry, source in zip(entries, sources):
            if entry in ("low", "high"):
                continue
            key, direction = entry
            level = centre + 0.75 * (source / 2 - centre) + self.lifts[direction]
            trip = threshold.nominal_ref(self.vdd, codes[key]) + self.trips[(key, direction)]
            log += f"input_{key}_{direction} = {level:.9f}\nlatch_{key}_{direction} = {self.vdd if level > trip else 0.0}\n"
            for index in range(len(threshold.EARLY_READS)):
                early = max(-0.6, min(0.6, 10.0 * (index + 1) * (level - trip)))
                log += f"early{index}_{key}_{direction} = {early:.9f}\n"
        return log + f"{marker}\n"


rng = random.Random(7)
trips = {test: rng.uniform(-0.004, 0.002) for test in threshold.TESTS}
stand_in = StandIn(VDD, trips, {"up": 0.007, "down": -0.002})
try:
    results = threshold.search_chain(stand_in, "", VDD, (30, 62))
    table, spans, hysteresis = threshold.trip_table(results)
    expected = {30 + place: 1000 * (trips[(key, "up")] + trips[(key, "down")]) / 2
                for key, place in threshold.PLACES.items()}
    error = max(abs(table[code] - value) for code, value in expected.items())
    check("search finds the stand-in's trip points", error < 0.005, f"worst {error:.4f} mV")
    check("search covers both clusters", sorted(table) == [30, 31, 32, 33, 62, 63, 64, 65], str(sorted(table)))
    check("hysteresis is falling less rising",
          abs(hysteresis[0] - 1000 * (trips[("eh", "down")] - trips[("eh", "up")])) < 0.02, f"{hysteresis[0]:.4f}")
    check("search stays within its runs", stand_in.runs <= 2 * threshold.MAX_ITERATIONS, f"{stand_in.runs}")
except threshold.BenchError as error:
    check("search on the stand-in", False, str(error))


class Garbled(StandIn):
    def run(self, name, build, marker):
        return re.sub(r"^early2_oh_down = .*$", "early2_oh_down = -", super().run(name, build, marker), flags=re.M)


raises("a garbled trip log fails", lambda: threshold.search_chain(Garbled(VDD, trips, {"up": 0, "down": 0}), "",
                                                                  VDD, (62,)))


# THRESHOLD FIGURES
def table(lsb, middle=64, swap=None):
    refs = [lsb * c for c in range(128)]
    if swap:
        refs[swap], refs[swap + 1] = refs[swap + 1], refs[swap]
    return {"ref": refs, "mid": [lsb * middle] * 128, "rest": lsb * middle}


ideal = {"complement": table(2.0), "ends": table(2.0)}
figures, thresholds = threshold.threshold_figures(ideal, {0: -3.0, 127: -3.0})
check("range above is 63 LSB plus trip - ref", abs(figures["range_high_mv"] - (126.0 - 3.0)) < 1e-9,
      f"{figures['range_high_mv']}")
check("range below is 64 LSB less trip - ref", abs(figures["range_low_mv"] - (128.0 + 3.0)) < 1e-9,
      f"{figures['range_low_mv']}")
check("steps of an ideal DAC are one LSB", abs(figures["step_max_mv"] - 2.0) < 1e-9
      and abs(figures["step_min_mv"] - 2.0) < 1e-9, f"{figures['step_max_mv']} {figures['step_min_mv']}")
double = threshold.threshold_figures({"complement": table(4.0), "ends": table(4.0)}, {0: 0.0, 127: 0.0})[0]
check("a doubled LSB doubles the step", abs(double["step_max_mv"] - 4.0) < 1e-9, f"{double['step_max_mv']}")

tilted = threshold.threshold_figures(ideal, {0: 0.0, 127: 12.7})[0]
check("trip - ref is interpolated by code", abs(tilted["step_max_mv"] - 2.1) < 1e-9, f"{tilted['step_max_mv']}")
zigzag = {code: float(code % 2) for code in (0, 1, 2, 3, 124, 125, 126, 127)}
result = threshold.threshold_figures(ideal, zigzag)[0]
check("a spread within a cluster stays out of the steps",
      abs(result["step_max_mv"] - 2.0) < 1e-9 and abs(result["step_min_mv"] - 2.0) < 1e-9,
      f"{result['step_min_mv']} {result['step_max_mv']}")
check("the spread within a cluster is printed as context", abs(result["trip_ref_context_mv"] - 1.0) < 1e-9,
      f"{result['trip_ref_context_mv']}")
sloped = {code: (0.0 if code < 64 else 12.4) for code in (0, 1, 2, 3, 124, 125, 126, 127)}
result = threshold.threshold_figures(ideal, sloped)[0]
check("a move of trip - ref between clusters enters the steps", abs(result["step_max_mv"] - 2.1) < 1e-9
      and result["trip_ref_context_mv"] == 0.0, f"{result['step_max_mv']}")

for order in (("complement", "ends"), ("ends", "complement")):
    mixed = {"complement": table(2.0, swap=40), "ends": table(2.0)}
    mixed["ends"]["ref"][100] += 3.0
    levels_in_order = {setting: mixed[setting] for setting in order}
    result = threshold.threshold_figures(levels_in_order, {0: 0.0, 127: 0.0})[0]
    check(f"worst steps over settings, {order[0]} first",
          result["step_min_mv"] == -2.0 and result["step_min_code"] == 41
          and abs(result["step_max_mv"] - 5.0) < 1e-9 and result["step_max_code"] == 100,
          f"{result['step_min_mv']} at {result['step_min_code']}, {result['step_max_mv']} at {result['step_max_code']}")
    check(f"cross shift between settings, {order[0]} first", abs(result["cross_shift_mv"] - 3.0) < 1e-9,
          f"{result['cross_shift_mv']}")

# vref_mid drained in the slots of the lowest codes, as a line held below ground does through a
# leaking calibration switch: the thresholds follow the rest level, and the move is printed.
sagging = {setting: table(2.0) for setting in ("complement", "ends")}
sagging["ends"]["mid"][:4] = [128.0 - 20.0, 128.0 - 12.0, 128.0 - 6.0, 128.0 - 2.0]
sagging["complement"]["mid"][0] = 128.0 + 5.0
result = threshold.threshold_figures(sagging, {0: 0.0, 127: 0.0})[0]
check("a sag of vref_mid in a slot stays out of the steps",
      abs(result["step_min_mv"] - 2.0) < 1e-9 and abs(result["step_max_mv"] - 2.0) < 1e-9,
      f"{result['step_min_mv']} {result['step_max_mv']}")
check("range_low is read from vref_mid at rest", abs(result["range_low_mv"] - 128.0) < 1e-9, f"{result['range_low_mv']}")
check("the largest move of vref_mid keeps its sign", result["vref_mid_move_mv"] == -20.0, f"{result['vref_mid_move_mv']}")
check("vref_mid at rest is printed", result["vref_mid_rest_mv"] == 128.0, f"{result['vref_mid_rest_mv']}")
rising = {setting: table(2.0) for setting in ("complement", "ends")}
rising["complement"]["mid"][5] = 128.0 + 7.0
rising["ends"]["mid"][9] = 128.0 - 3.0
for order in (("complement", "ends"), ("ends", "complement")):
    result = threshold.threshold_figures({s: rising[s] for s in order}, {0: 0.0, 127: 0.0})[0]
    check(f"the largest move of vref_mid, {order[0]} first", result["vref_mid_move_mv"] == 7.0,
          f"{result['vref_mid_move_mv']}")
no_rest = {"complement": table(2.0), "ends": table(2.0)}
del no_rest["ends"]["rest"]
raises("a table without vref_mid at rest fails", lambda: threshold.threshold_figures(no_rest, {0: 0, 127: 0}))

low_mid = {"complement": table(2.0), "ends": table(2.0, middle=60)}
result = threshold.threshold_figures(low_mid, {0: 0.0, 127: 0.0})[0]
check("the higher vref_mid sets range_high", abs(result["range_high_mv"] - 126.0) < 1e-9, f"{result['range_high_mv']}")
check("the lower vref_mid sets range_low", abs(result["range_low_mv"] - 120.0) < 1e-9, f"{result['range_low_mv']}")

raises("a missing setting fails", lambda: threshold.threshold_figures({"complement": table(2.0)}, {0: 0, 127: 0}))
short = {"complement": table(2.0), "ends": {"ref": [0.0] * 127, "mid": [128.0] * 127}}
raises("a short sweep fails", lambda: threshold.threshold_figures(short, {0: 0, 127: 0}))
raises("a single trip point fails", lambda: threshold.threshold_figures(ideal, {64: 0.0}))

finish()
