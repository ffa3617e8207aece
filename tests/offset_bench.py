#!/usr/bin/env python3
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test-offset"
REPLAY = ROOT / "build" / "bin" / "babrx-offset-trim"

spec = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

sys.path.insert(0, str(ROOT / "tests" / "common"))
from checks import check, finish  # noqa: E402


def raises(call):
    try:
        call()
    except bench.BenchError:
        return True
    return False


# NAMED MISMATCH
lines = [f"offset_mv_{lane}_{slicer} = {lane + 0.25 * k}" for lane in range(16)
         for k, slicer in enumerate(bench.SLICERS)]
named = bench.parse_mismatch("\n".join(lines + ["clock_offset_mv = 6.3"]))
check("mismatch.values", named[(7, "oh")] == 7.5 and named[(0, "eh")] == 0.0 and len(named) == 64,
      str(named.get((7, "oh"))))
check("mismatch.missing", raises(lambda: bench.parse_mismatch("\n".join(lines[:-1]))))
check("mismatch.garbled", raises(lambda: bench.parse_mismatch("\n".join(lines[:-1] + ["offset_mv_15_ol = nan"]))))

# WORST OF FOUR, BOTH ORDERS
check("worst.negative_last", bench.worst_by_size([3.0, 4.5, -5.0]) == -5.0)
check("worst.negative_first", bench.worst_by_size([-5.0, 4.5, 3.0]) == -5.0)
check("worst.positive_last", bench.worst_by_size([-2.0, 1.0, 2.5]) == 2.5)
check("worst.positive_first", bench.worst_by_size([2.5, 1.0, -2.0]) == 2.5)
check("worst.empty", raises(lambda: bench.worst_by_size([])))

# HEADROOM
# Draws of -30 and +29 mV with +2 mV systematic need 28 mV up and 31 mV down.
least, up, down = bench.headroom(50.0, 55.0, [-30.0, 29.0, 3.0], 2.0)
check("headroom.up", abs(up - 22.0) < 1e-9, f"{up}")
check("headroom.down", abs(down - 24.0) < 1e-9, f"{down}")
check("headroom.least", abs(least - 22.0) < 1e-9, f"{least}")
least, up, down = bench.headroom(55.0, 50.0, [-30.0, 29.0, 3.0], -2.0)
check("headroom.swapped", abs(up - 23.0) < 1e-9 and abs(down - 23.0) < 1e-9, f"{up} {down}")

# TRIM NETS
check("trim.positive", bench.trim_nets(5) == ["vdd", "vss", "vss", "vdd", "vss", "vdd"], str(bench.trim_nets(5)))
check("trim.negative", bench.trim_nets(-18) == ["vss", "vdd", "vss", "vss", "vdd", "vss"], str(bench.trim_nets(-18)))
check("trim.zero", bench.trim_nets(0) == ["vss"] * 6)
check("trim.range", raises(lambda: bench.trim_nets(32)))

# WAVEFORM TABLE AND SLICER READS
# phi falls through vdd/2 at 100 ps and 225 ps, in ramps 1 mV/ps from 0 V at 0, ref is 0.15 V,
# and q of eh is high only after the second edge. Read 2 ps before each edge, in - ref is
# -52 mV and +73 mV.
WORK.mkdir(parents=True, exist_ok=True)
vdd = 0.7
names = ["phi_even", "phi_odd", "in"] + [f"ref_{s}" for s in bench.SLICERS] + [f"q_{s}" for s in bench.SLICERS]


def phi_even(t):
    level = vdd
    for edge in (100e-12, 225e-12):
        if edge - 5e-12 <= t:
            level = max(0.0, vdd / 2 - (t - edge) * vdd / 10e-12) if t < edge + 5e-12 else 0.0
        if edge + 70e-12 <= t:
            level = vdd
    return level


def row(t):
    values = {"phi_even": phi_even(t), "phi_odd": vdd, "in": t * 1e9}
    for s in bench.SLICERS:
        values[f"ref_{s}"] = 0.15
        values[f"q_{s}"] = vdd if (s == "eh" and t > 260e-12) else 0.0
    return " ".join(f"{t:.6e} {values[name]:.9f}" for name in names)


times = [k * 0.5e-12 for k in range(801)]
table = WORK / "reads.txt"
table.write_text("\n".join(row(t) for t in times) + "\n")
t, columns = bench.read_table(table, names)
reads = bench.slicer_reads(t, columns, vdd, slicers=("eh", "el"))
edges = [edge for edge, _, _ in reads["eh"]]
check("reads.edges", len(edges) == 2 and abs(edges[0] - 100e-12) < 1e-14 and abs(edges[1] - 225e-12) < 1e-14,
      str(edges))
differences = [difference for _, difference, _ in reads["eh"]]
check("reads.differences", len(differences) == 2 and abs(differences[0] + 52.0) < 1e-3
      and abs(differences[1] - 73.0) < 1e-3, str(differences))
check("reads.decisions", [d for _, _, d in reads["eh"]] == [0, 1] and [d for _, _, d in reads["el"]] == [0, 0],
      str(reads))
check("reads.low_phase", abs(bench.low_phase(t, columns, vdd) - 70e-12) < 0.5e-12,
      str(bench.low_phase(t, columns, vdd)))
check("reads.high_phase", abs(bench.high_phase(t, columns, vdd) - 55e-12) < 0.5e-12,
      str(bench.high_phase(t, columns, vdd)))
flat = {name: [vdd] * len(t) for name in names}
check("reads.high_phase_missing", raises(lambda: bench.high_phase(t, flat, vdd)))


def garbled(name, text):
    path = WORK / f"{name}.txt"
    path.write_text(text)
    check(f"table.{name}", raises(lambda: bench.read_table(path, names)))


good = table.read_text().split("\n")
garbled("empty", "")
garbled("short_line", "\n".join(good[:10] + [" ".join(good[10].split()[:-1])] + good[11:]))
garbled("not_number", "\n".join(good[:10] + [good[10].replace("e-", "x-", 1)] + good[11:]))
garbled("not_finite", "\n".join(good[:10] + [" ".join(good[10].split()[:-1] + ["nan"])] + good[11:]))
garbled("backward", "\n".join([good[1], good[0]] + good[2:]))
check("table.missing", raises(lambda: bench.read_table(WORK / "none.txt", names)))

# BRACKETS
bracket = bench.Bracket(-4.0, 4.0)
for difference, decision in ((-2.0, 0), (3.0, 1), (0.9, 0), (1.1, 1), (1.4, 1), (-1.0, 0)):
    bracket.add(difference, decision)
check("bracket.trip", abs(bracket.trip() - 1.0) < 1e-9 and bracket.resolved(0.25), f"{bracket.low} {bracket.high}")
bracket = bench.Bracket(-4.0, 4.0)
bracket.add(-1.0, 0)
check("bracket.open", raises(bracket.trip) and not bracket.resolved(0.25))
check("bracket.extends_up", bracket.next_span(0.6) == (-1.0, 7.0), str(bracket.next_span(0.6)))
bracket = bench.Bracket(-4.0, 4.0)
bracket.add(2.0, 0)
bracket.add(1.0, 1)
check("bracket.not_monotonic", raises(bracket.trip))
bracket = bench.Bracket(-4.0, 4.0)
bracket.add(0.0, 0)
bracket.add(1.0, 1)
check("bracket.refine", bracket.next_span(0.6) == (-0.6, 1.6), f"{bracket.next_span(0.6)}")
bracket = bench.Bracket(-4.0, 4.0)
bracket.add(-3.0, 1)
check("bracket.extends_down", bracket.next_span(0.6) == (-11.0, -3.0), str(bracket.next_span(0.6)))

# Reads after a high decision stay out of the bracket. With hysteresis they can be high below
# the trip point of a rising input, or low above it.
bracket = bench.Bracket(-4.0, 4.0)
for difference, decision, after_high in ((-1.0, 0, False), (0.2, 1, False), (0.4, 0, True), (-0.5, 1, True),
                                         (0.6, 1, False)):
    bracket.add(difference, decision, after_high)
check("bracket.after_high", abs(bracket.trip() - (-0.4)) < 1e-9 and bracket.ceiling == -0.5,
      f"{bracket.low} {bracket.high} {bracket.ceiling}")
bracket = bench.Bracket(-4.0, 4.0)
bracket.add(-2.0, 1, True)
bracket.add(-1.0, 1, True)
check("bracket.ceiling_only", bracket.next_span(0.6) == (-10.0, -2.0) and raises(bracket.trip),
      str(bracket.next_span(0.6)))
check("bracket.nothing", raises(lambda: bench.Bracket(-4.0, 4.0).next_span(0.6)))

# SOURCE FIT AND LEVEL PLAN
gain, offset = bench.fit_line([(0.2, 75.0 - 60.0), (0.4, 150.0 - 60.0), (0.6, 225.0 - 60.0)])
check("fit.known", abs(gain - 375.0) < 1e-9 and abs(offset + 60.0) < 1e-9, f"{gain} {offset}")
check("fit.one_point", raises(lambda: bench.fit_line([(0.2, 15.0)])))
check("fit.inverted", raises(lambda: bench.fit_line([(0.2, 15.0), (0.4, 5.0)])))
# Spans of 0 to 2 mV and 1 to 3 mV share the finer grid. A span 30 mV higher is reached by landing
# 9 mV short, holding while the shelf settles, and climbing in steps of at most 1.2 mV.
fits = {"eh": (375.0, -60.0), "el": (375.0, -60.0), "oh": (375.0, -60.0)}
entries = bench.plan_levels({"eh": (0.0, 2.0, 0.5), "el": (1.0, 3.0, 2.0), "oh": (33.0, 34.0, 0.5)}, fits)
levels = [1000 * level for level, _ in entries]
counted = [counts for _, counts in entries]
expected_first = [160.0 + 4 * k / 3 for k in range(7)]
check("plan.shared_grid", all(abs(a - b) < 1e-6 for a, b in zip(levels[:7], expected_first)) and all(counted[:7]),
      str(levels[:7]))
landing = 248.0 - 0.3 * (248.0 - 168.0)
holds = [level for level, counts in zip(levels, counted) if not counts]
check("plan.landing", len(holds) == 5 and all(abs(level - landing) < 1e-6 for level in holds), str(holds))
climb = levels[7 + len(holds):]
steps = [375.0 * (b - a) / 1000 for a, b in zip([landing] + climb, climb)]
check("plan.climb", abs(climb[-1] - 250.6667) < 1e-3 and max(steps) <= 1.2 + 1e-9 and min(steps) > 0
      and all(counted[7 + len(holds):]), str(steps))
check("plan.rising", all(b >= a for a, b in zip(levels, levels[1:])), str(levels))
check("settle.sizes", [bench.settle_periods(x) for x in (1.0, -5.0, 20.0, 100.0)] == [0, 2, 4, 6])

# FIGURES
check("figures.found", bench.parse_figures("a = 1\nb = 2\n", ["a", "b"]) == {"a": "1", "b": "2"})
check("figures.missing", raises(lambda: bench.parse_figures("a = 1\n", ["a", "b"])))
check("figures.twice", raises(lambda: bench.parse_figures("a = 1\na = 2\nb = 2\n", ["a", "b"])))

# MODEL FIGURES
# A slicer at the calibration level whose vote turns at a named offset of 3.5 mV at trim 0. Each
# code moves the turn by the sum of its bits' weights, up for a positive code and down for a
# negative one. The weights are those of a trim whose small capacitors lose weight to their
# bottom-plate wire, so code 8 is 4.2 mV beyond code 7 and code 16 7.9 mV beyond code 15, against
# 1.4 and 1.5 mV at code 1. The two directions differ, so that a swap of the directions or a code
# read from the wrong slicer shows. Between the turn and 0.4 mV above it the decisions alternate.
DOWN_BITS = (1.4, 3.0, 5.9, 14.7, 33.0)
UP_BITS = (1.5, 2.9, 6.0, 13.6, 30.0)


def weighted(bits, code):
    return sum(weight for bit, weight in enumerate(bits) if (code >> bit) & 1)


def interpolated(codes, moves, code):
    """The model's trim law: straight lines between the measured codes, from 0 at code 0."""
    below_code, below_move = 0, 0.0
    for measured, move in zip(codes, moves):
        if code <= measured:
            return below_move + (move - below_move) * (code - below_code) / (measured - below_code)
        below_code, below_move = measured, move
    raise ValueError(code)


class FakeBench:
    TURN = 3.5

    def __init__(self, decisions=bench.MODEL_DECISIONS):
        self.offsets = {}
        self.cal_static = {}
        self.decisions = decisions
        self.runs = 0

    def static_levels(self):
        self.cal_static = {slicer: 0.1 * k for k, slicer in enumerate(bench.SLICERS)}

    def turn(self, slicer, code):
        return self.TURN + (weighted(DOWN_BITS, code) if code > 0 else -weighted(UP_BITS, -code))

    def simulate(self, name, cal, trims, levels, periods):
        self.runs += 1
        reads = {}
        for slicer in bench.SLICERS:
            turn = self.turn(slicer, trims[slicer])
            offset = self.offsets[slicer]
            row = [1 if offset < turn else 0 if offset > turn + 0.4 else k % 2 for k in range(periods)]
            reads[slicer] = [(0.0, 0.0, decision) for decision in row[:bench.MODEL_WARM_PERIODS + self.decisions]]
        return reads


def curve_error(found, bits, way):
    """Largest error of the model's law on the measured figures over codes 1 to 16, where lanes train."""
    moves = found[way]
    return max(abs(interpolated(bench.TRIM_CODES, moves, code) - weighted(bits, code)) for code in range(1, 17))


fake = FakeBench()
found = bench.model_figures(fake)
check("model.offsets", all(abs(found["offsets"][s] - (0.1 * k - 3.5)) < 0.05 for k, s in enumerate(bench.SLICERS)),
      str(found["offsets"]))
check("model.codes", bench.TRIM_CODES[-1] == 31 and list(bench.TRIM_CODES) == sorted(set(bench.TRIM_CODES)),
      str(bench.TRIM_CODES))
check("model.down", all(abs(m - weighted(DOWN_BITS, c)) < (0.12 if c < 8 else 0.3 if c < 16 else 0.5)
                        for c, m in zip(bench.TRIM_CODES, found["down"])), str(found["down"]))
check("model.up", all(abs(m - weighted(UP_BITS, c)) < (0.12 if c < 8 else 0.3 if c < 16 else 0.5)
                      for c, m in zip(bench.TRIM_CODES, found["up"])), str(found["up"]))
# The first step is taken against the turn at trim 0, so both must be found finely.
check("model.first_step", abs(found["down"][0] - 1.4) < 0.08 and abs(found["up"][0] - 1.5) < 0.08,
      f"{found['down'][0]} {found['up'][0]}")
# On codes 1, 2, 4, 8, 16 and 31 alone the law puts code 12 1.8 mV and code 15 3.3 mV off.
check("model.curve_down", curve_error(found, DOWN_BITS, "down") < 0.5, str(curve_error(found, DOWN_BITS, "down")))
check("model.curve_up", curve_error(found, UP_BITS, "up") < 0.5, str(curve_error(found, UP_BITS, "up")))
check("model.each_code_both_ways", sorted(abs(code) for _, codes, _ in bench.TRIM_RUNS for code in codes.values()
                                          if code > 0) == list(bench.TRIM_CODES)
      and sorted(-code for _, codes, _ in bench.TRIM_RUNS for code in codes.values() if code < 0)
      == list(bench.TRIM_CODES))
check("model.hysteresis", all(abs(h - 0.4) < 0.2 for h in found["hysteresis"].values()), str(found["hysteresis"]))
check("model.runs", fake.runs == 8 + 4 * 7 + 6, str(fake.runs))
check("model.majority", bench.majority([1, 1, 0]) and not bench.majority([1, 0, 1, 0]))
check("model.short_vote", raises(lambda: bench.model_figures(FakeBench(decisions=bench.MODEL_DECISIONS - 1))))
# The first step again with the turn at other places on the search's grid.
steps = []
for turn in (3.47, 3.53, 3.61, 3.69):
    FakeBench.TURN = turn
    steps.append(bench.model_figures(FakeBench())["down"][0])
check("model.first_step_grid", all(abs(step - 1.4) < 0.08 for step in steps), str(steps))
# A turn of 30 mV lies beyond the first window of -4 to 12 mV and is found in the next but one, 28
# to 44 mV, with the other figures relative to it. One beyond the last window fails.
FakeBench.TURN = 30.0
fake = FakeBench()
found = bench.model_figures(fake)
check("model.beyond_window", all(abs(found["offsets"][s] - (0.1 * k - 30.0)) < 0.05 for k, s in enumerate(bench.SLICERS))
      and abs(found["down"][0] - 1.4) < 0.08, str(found["offsets"]))
check("model.beyond_window_runs", fake.runs == 42 + 2 * 8, str(fake.runs))
FakeBench.TURN = -30.0
found = bench.model_figures(FakeBench())
check("model.below_window", all(abs(found["offsets"][s] - (0.1 * k + 30.0)) < 0.05 for k, s in enumerate(bench.SLICERS)),
      str(found["offsets"]))
FakeBench.TURN = 80.0
check("model.outside_windows", raises(lambda: bench.model_figures(FakeBench())))
FakeBench.TURN = 3.5

# RESIDUAL AT GIVEN TRIMS
# Seeds of 10 and -5 mV against turns of 3.5 + 5.9 = 9.4 (code 4) and 3.5 - 6.0 = -2.5 (code -4).
seeds = {"eh": 10.0, "el": -5.0, "oh": 10.0, "ol": -5.0}
turn, residual = bench.residual_figures(FakeBench(), {"eh": 4, "el": -4, "oh": 4, "ol": -4}, seeds)
check("residual.turn", abs(turn["eh"] - 9.4) < 0.15 and abs(turn["el"] + 2.5) < 0.15, str(turn))
check("residual.sign", abs(residual["eh"] - 0.6) < 0.15 and abs(residual["ol"] + 2.5) < 0.15, str(residual))
turn, residual = bench.residual_figures(FakeBench(), {s: 16 for s in bench.SLICERS}, seeds)
check("residual.beyond_span", abs(turn["eh"] - 36.5) < 0.15 and abs(residual["el"] + 41.5) < 0.15, str(residual))
FakeBench.TURN = 200.0
check("residual.outside_windows", raises(lambda: bench.residual_figures(FakeBench(), {s: 4 for s in bench.SLICERS}, seeds)))
FakeBench.TURN = 3.5
check("trims.parse", bench.parse_trims("4,-2,0,31") == {"eh": 4, "el": -2, "oh": 0, "ol": 31})
for label, text in (("three", "1,2,3"), ("text", "1,2,x,4"), ("range", "1,2,3,32"), ("empty", "")):
    check(f"trims.rejects_{label}", raises(lambda: bench.parse_trims(text)))

# CALIBRATION VOTES
# Slicers whose trip point at rest lies at BASE less 2 mV a code, with 2 mV of hysteresis that
# keeps the last decision: after a high decision the trip point is 2 mV lower. Each run starts
# without the kickback residue, so in - ref starts 2 mV high and falls to rest over four periods.
# In the lane the input stays at rest and each vote starts from the decisions of the one before.
# There eh (7 mV) ends at code 3. Votes warmed up at their own codes turn where a slicer that has
# decided high turns, and end it at code 2.
BASE = {"eh": 7.0, "el": -7.0, "oh": 10.5, "ol": -4.5}
HYSTERESIS = 2.0


def decide(level, trip, last):
    return 1 if level > trip - (HYSTERESIS if last else 0.0) else 0


class CalBench:
    def __init__(self, warm_own=False):
        self.runs = 0
        self.warm_own = warm_own
        self.cal_reads = {slicer: [] for slicer in bench.SLICERS}

    def simulate(self, name, cal, trims, levels, periods, warm_trims=None):
        self.runs += 1
        if self.warm_own:
            warm_trims = None
        reads = {}
        for slicer in bench.SLICERS:
            last, rows = 0, []
            for k in range(periods):
                code = warm_trims[slicer] if warm_trims is not None and k < bench.CAL_WARM_PERIODS else trims[slicer]
                level = max(0.0, 2.0 - 0.5 * k)
                last = decide(level, BASE[slicer] - 2.0 * code, last)
                rows.append((0.0, level, last))
            reads[slicer] = rows
        return reads


def lane_calibration():
    """offset_cal on the same slicers with the input at rest and every decision following the last."""
    trims = {slicer: 0 for slicer in bench.SLICERS}
    votes = {slicer: [] for slicer in bench.SLICERS}
    last = {slicer: CalBench().simulate("", True, trims, [0.0], bench.CAL_WARM_PERIODS)[slicer][-1][2]
            for slicer in bench.SLICERS}
    length = bench.replay_trim("even", [])[3]
    for _ in range(bench.SEARCH_STEPS):
        for slicer in bench.SLICERS:
            decisions = []
            for _ in range(bench.CAL_FLUSH_PERIODS + length):
                last[slicer] = decide(0.0, BASE[slicer] - 2.0 * trims[slicer], last[slicer])
                decisions.append(last[slicer])
            votes[slicer].append("".join(str(d) for d in decisions[bench.CAL_FLUSH_PERIODS:]))
        for slicer in bench.SLICERS:
            trims[slicer] = bench.replay_trim(bench.HALF[slicer], votes[slicer])[0]
    return trims


if REPLAY.exists():
    lane = lane_calibration()
    trims, saturated, decisions = bench.Bench.calibrate(CalBench())
    check("calibrate.lane_eh", lane["eh"] == 3, str(lane))
    check("calibrate.as_lane", trims == lane, f"{trims} against {lane}")
    check("calibrate.own_warm_differs", bench.Bench.calibrate(CalBench(warm_own=True))[0]["eh"] == 2)
    check("calibrate.done", not any(saturated.values()) and decisions == 64, f"{saturated} {decisions}")
else:
    check("calibrate.replay", False, f"{REPLAY} is missing")

# LANE PHASES
for text, good in (("46.42,46.30", True), ("46.4", False), ("46.4,x", False), ("46.4,90", False), ("", False)):
    os.environ["OFFSET_RESET_PS"] = text
    result = None if not good else bench.lane_phases()
    check(f"phases.{text or 'empty'}", (abs(result["even"] - 46.42e-12) < 1e-18 and abs(result["odd"] - 46.30e-12) < 1e-18)
          if good else raises(bench.lane_phases), str(result))
del os.environ["OFFSET_RESET_PS"]


class PhaseBench:
    def __init__(self, targets, spans, longest=35.2e-12):
        self.targets = targets
        self.high_spans = spans
        self.longest_high = longest


lane_targets = {"even": 46.4e-12, "odd": 44.0e-12}
check("phase.lane_held", not raises(lambda: bench.check_reset_phase(
    PhaseBench(lane_targets, {"even": (46.2e-12, 46.6e-12), "odd": (43.8e-12, 44.1e-12)}))))
check("phase.lane_odd_long", raises(lambda: bench.check_reset_phase(
    PhaseBench(lane_targets, {"even": (46.2e-12, 46.6e-12), "odd": (43.8e-12, 44.6e-12)}))))
check("phase.lane_even_short", raises(lambda: bench.check_reset_phase(
    PhaseBench(lane_targets, {"even": (45.8e-12, 46.6e-12), "odd": (43.8e-12, 44.1e-12)}))))
check("phase.row_held", not raises(lambda: bench.check_reset_phase(PhaseBench(None, {}, 35.4e-12))))
check("phase.row_long", raises(lambda: bench.check_reset_phase(PhaseBench(None, {}, 35.6e-12))))

# KICK
# Each run holds one level, and each half's phi falls once a period. The input carries that half's
# kick for 10 ps after each of its edges, on a level that starts 8 mV high and settles by a factor of
# decay a period. ref_eh carries a bump of 0.4 mV with the even edges, so the even half's kick, the
# mean of in - ref over eh and el, is 0.2 mV less than the input's. Each reference relaxes from its
# start with a time constant of 4 ns toward REF_RUN, or toward REF_RUN + shift in the runs that are
# read, and rests 1.5 mV higher, which the reading at rest must take off too.
REST = [40.0, 95.0, 150.0, 205.0, 260.0]
KICKS = {"even": [7.5, 7.0, 6.2, 5.8, 5.4], "odd": [6.9, 6.5, 6.0, 5.5, 5.0]}
REF_RUN = 148.5
REF_REST = 150.0
NODES = {"vref_mid": 150.0, "vref_hi": 300.0}


class KickBench:
    vdd = 0.7

    def __init__(self, decay=0.3, shift=0.0, follows_start=True, alternation=0.0):
        self.decay = decay
        self.shift = shift
        self.follows_start = follows_start
        self.alternation = alternation

    def circuit(self, name, cal, trims, line):
        return [f"* {name}", ".control"]

    def run(self, name, text_for_step):
        text_for_step(4e-12)
        lines = [f"rest_{k}_in = {level}" for k, level in enumerate(REST)]
        lines += [f"rest_{k}_ref_{s} = {REF_REST}" for k in range(len(REST)) for s in bench.SLICERS]
        return "\n".join(lines) + "\noffset_run_complete\n"

    def waveform(self, name, cal, trims, levels, periods, starts, extra):
        level = bench.KICK_SOURCE_LEVELS.index(levels[0])
        steady = REF_RUN + (0.0 if name.endswith("spread") else self.shift)
        begin = {s: 1000 * starts[f"ref_{s}"] if self.follows_start else REF_REST for s in bench.SLICERS}
        stop = 200e-12 + periods * 125e-12
        times = [k * 0.5e-12 for k in range(int(stop / 0.5e-12) + 1)]
        columns = {name: [] for name in ["phi_even", "phi_odd", "in"] + [f"ref_{s}" for s in bench.SLICERS]
                   + list(extra)}
        for t in times:
            value = 0.0
            ref_bump = 0.0
            for half, delay in (("even", 100e-12), ("odd", 162.5e-12)):
                period = int((t - delay) // 125e-12) if t >= delay else -1
                phase = t - delay - period * 125e-12
                high = period < 0 or phase >= 80e-12
                columns[f"phi_{half}"].append(self.vdd if high else 0.0)
                if period >= 0 and phase < 10e-12:
                    value += KICKS[half][level]
                    ref_bump += 0.4 if half == "even" else 0.0
            settling = 8.0 * self.decay ** (t / 125e-12)
            settling += self.alternation * (1 if int(t // 125e-12) % 2 else -1)
            columns["in"].append((REST[level] + (REF_RUN - REF_REST) + value + settling) / 1000)
            for s in bench.SLICERS:
                slow = steady + (begin[s] - steady) * math.exp(-t / 4e-9)
                columns[f"ref_{s}"].append((slow + (ref_bump if s == "eh" else 0.0)) / 1000)
            for node in extra:
                columns[node].append(NODES[node] / 1000)
        return times, columns


rest, kicks, settle = bench.kick_figures(KickBench(), 5e-12)
check("kick.rest", rest == REST, str(rest))
check("kick.even", all(abs(a - (b - 0.2)) < 1e-4 for a, b in zip(kicks["even"], KICKS["even"])), str(kicks["even"]))
check("kick.odd", all(abs(a - b) < 1e-4 for a, b in zip(kicks["odd"], KICKS["odd"])), str(kicks["odd"]))
check("kick.settled", settle["input_move"] < 1e-3 and settle["reference_drift"] < 1e-6
      and settle["reference_distance"] < 1e-6, str(settle))
check("kick.reference_start", all(abs(start - (REF_RUN - REF_REST)) < 1e-6 for start in settle["reference_start"]),
      str(settle["reference_start"]))
check("kick.input_moving", raises(lambda: bench.kick_figures(KickBench(decay=0.8), 5e-12)))
# Decisions alternating about a settled level step the input by 0.12 mV a period, which is no move.
_, _, alternating = bench.kick_figures(KickBench(alternation=0.06), 5e-12)
check("kick.input_alternating", alternating["input_move"] < 1e-3, str(alternating))
check("kick.pair_move", abs(bench.pair_move([0.0, 1.0, 2.0, 3.0, 4.0]) - 1.0) < 1e-12
      and bench.pair_move([5.0, 5.1, 5.0, 5.1]) < 1e-12 and raises(lambda: bench.pair_move([1.0, 2.0, 3.0])))
check("kick.reference_moving", raises(lambda: bench.kick_figures(KickBench(shift=0.5), 5e-12)))
check("kick.start_ignored", raises(lambda: bench.kick_figures(KickBench(follows_start=False), 5e-12)))
deck = bench.Bench(WORK, "header.spice", "cells.spice", 0.7, {s: 0.0 for s in bench.SLICERS}).transient(
    "kick_0", False, {s: 0 for s in bench.SLICERS}, [0.15], 14, 4e-12, {"ref_eh": 0.1485}, ("vref_mid",)).splitlines()
starts_line = ".ic v(xlane.ref_eh)=0.1485000"
check("kick.deck_start", starts_line in deck and deck.index(starts_line) < deck.index(".control"))
check("kick.deck_nodes", all("v(xlane.vref_mid)" in line for line in deck if line.startswith(("save", "wrdata"))))
flat = {"phi_even": [0.7] * 5, "phi_odd": [0.7] * 5, "in": [0.1] * 5}
check("kick.no_edges", raises(lambda: bench.instant_values([k * 1e-12 for k in range(5)], flat, 0.7, "even", "in",
                                                            5e-12, 3)))

# OFFSET_CAL REPLAY
# A slicer whose trip point sits offset_mv above the input, 2 mV a trim step, decides the same
# way on every decision of a vote. The search ends on the largest magnitude that keeps the
# first decision.
if not REPLAY.exists():
    check("replay.built", False, f"{REPLAY} is missing")
else:
    def closed_loop(offset_mv, half):
        votes = []
        code = done = saturated = length = None
        code, done, saturated, length = bench.replay_trim(half, votes)
        while not done:
            trip = offset_mv - 2.0 * code
            votes.append(("1" if trip < 0 else "0") * length)
            code, done, saturated, _ = bench.replay_trim(half, votes)
            if len(votes) > 6:
                break
        return code, saturated, len(votes), length

    for offset_mv, half, expect_code, expect_saturated in ((13.0, "even", 6, False), (-13.0, "odd", -6, False),
                                                           (-0.5, "even", 0, False), (70.0, "odd", 31, True),
                                                           (-70.0, "even", -31, True)):
        code, saturated, count, length = closed_loop(offset_mv, half)
        check(f"replay.{offset_mv:+.1f}_mv_{half}", code == expect_code and saturated == expect_saturated
              and count == 6 and length == 64, f"code {code} saturated {saturated} after {count} votes of {length}")

    # a tied vote is not a majority of ones, so the trip point is taken as above the input
    tie = "01" * 32
    check("replay.tie", bench.replay_trim("even", [tie])[0] == 16, str(bench.replay_trim("even", [tie])))
    check("replay.one_over", bench.replay_trim("even", ["1" + tie[1:].replace("0", "1", 1)])[0] == -16)

    def rejected(label, arguments):
        result = subprocess.run([str(REPLAY)] + arguments, capture_output=True, text=True)
        check(f"replay.rejects_{label}", result.returncode == 2 and result.stdout == "",
              f"exit {result.returncode}, stdout {result.stdout!r}")

    rejected("short_vote", ["even", "0" * 63])
    rejected("bad_character", ["even", "0" * 63 + "2"])
    rejected("seven_votes", ["odd"] + ["1" * 64] * 7)
    rejected("no_half", [])
    rejected("bad_half", ["both", "0" * 64])

finish()
