#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "bin" / "babrx-model"
REPLAY = ROOT / "build" / "bin" / "babrx-offset-trim"
LANE_DECK = ROOT / "benches" / "offset_lane.sp"

SLICERS = ("eh", "el", "oh", "ol")
HALF = {"eh": "even", "el": "even", "oh": "odd", "ol": "odd"}
SEARCH_STEPS = 6              # sign vote and five magnitude bits, as offset_cal
PERIOD = 125e-12
SOURCE_DELAY = 100e-12        # first falling edge of the even clock source
SOURCE_LOW = 76e-12           # first guess of the source low time, set by clock_calibration
RESET_PHASE = 35e-12          # phi high, the shortest reset phase that reset_phase allows
RESET_TOLERANCE = 0.05e-12    # of the calibration
RESET_LIMIT = 35.5e-12        # longest phi high phase in any run
LANE_PHASE_TOLERANCE = 0.5e-12  # every high phase of a half against the lane's own, in the other modes
LANE_CLOCK_TOLERANCE = 0.2e-12  # of the calibration to the lane's phases
SECANT_STEP_MIN = 0.5e-12     # shorter moves of the source keep the last slope, in the other modes
CLOCK_STEPS = 4               # secant runs of the calibration
CLOCK_PERIODS = 3
READ_BEFORE = 2e-12           # slicer input read this long before the falling phi edge
DECIDED_AFTER = 110e-12       # SR latch output read this long after it, before the next decision
CAL_WARM_PERIODS = 6          # kickback residue on the shelf output settles before a vote
CAL_FLUSH_PERIODS = 2         # decisions at a vote's new trims before it counts, as offset_cal's flush
TRIP_WARM_PERIODS = 5         # kickback residue settles below the first level, reads not used
WARM_DROP_MV = 4.0            # warm-up level below the first level, at the slicer
RESOLUTION_MV = 0.25          # bracket of a trip point at the slicer input
RANGE_RESOLUTION_MV = 1.0
SEARCH_ROUNDS = 5
TRIP_MARGIN_MV = 0.3          # a bracket is searched again this much wider on each side
RESIDUE_SPAN_MV = 1.5         # reads this near a trip point give its kickback residue
STATIC_LEVELS = (0.2, 0.4)    # line source levels (V) of the operating points at rest
APPROACH_STEP_MV = 1.2        # largest rising step at the slicer between spans


class BenchError(Exception):
    pass


# NAMED MISMATCH
def parse_mismatch(text):
    """Offsets of the named seeds from babrx-model mismatch, {(lane, slicer): mV}, all 64 required."""
    offsets = {}
    for line in text.splitlines():
        match = re.fullmatch(r"offset_mv_(\d+)_(eh|el|oh|ol) = (\S+)", line.strip())
        if match:
            value = float(match.group(3))
            if not math.isfinite(value):
                raise BenchError(f"offset of lane {match.group(1)} {match.group(2)} is not a number")
            offsets[(int(match.group(1)), match.group(2))] = value
    missing = [(lane, s) for lane in range(16) for s in SLICERS if (lane, s) not in offsets]
    if missing:
        raise BenchError(f"{len(missing)} named offsets missing, first lane {missing[0][0]} {missing[0][1]}")
    return offsets


def worst_by_size(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick the worst of")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def headroom(up_mv, down_mv, draws, systematic_mv):
    """Least trim range left over once each draw plus the systematic offset is trimmed out.

    A trip point above the input needs the trim to move it down, one below needs it moved up.
    """
    up_need = max(max(-(draw + systematic_mv) for draw in draws), 0.0)
    down_need = max(max(draw + systematic_mv for draw in draws), 0.0)
    return min(up_mv - up_need, down_mv - down_need), up_mv - up_need, down_mv - down_need


# TRIM CODES
def trim_nets(code):
    """Signed trim code as the six trim nets, sign first. A positive code moves the trip point down."""
    if not -31 <= code <= 31:
        raise BenchError(f"trim code {code} outside -31 to 31")
    nets = ["vdd" if code > 0 else "vss"]
    nets += ["vdd" if (abs(code) >> bit) & 1 else "vss" for bit in (4, 3, 2, 1, 0)]
    return nets


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing")
    return figures


def replay_trim(half, votes):
    """Next trim code of offset_cal after the votes so far, from the Verilated RTL."""
    result = subprocess.run([str(REPLAY), half] + votes, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"offset_cal replay failed: {result.stderr.strip()}")
    figures = parse_figures(result.stdout, ["vote_decisions", "votes", "trim_code", "done", "saturated"])
    if int(figures["votes"]) != len(votes):
        raise BenchError("offset_cal replay took a different number of votes")
    return int(figures["trim_code"]), figures["done"] == "1", figures["saturated"] == "1", \
        int(figures["vote_decisions"])


# WAVEFORMS
def read_table(path, names):
    """wrdata table with one time and one value column for each name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no waveform table {path}: {error}")
    times = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        if any(values[2 * k] != values[0] for k in range(len(names))):
            raise BenchError(f"{path} line {number} has unequal time columns")
        if times and values[0] <= times[-1]:
            raise BenchError(f"{path} line {number} does not move forward in time")
        times.append(values[0])
        for k, name in enumerate(names):
            columns[name].append(values[2 * k + 1])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    return times, columns


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"no waveform at {at * 1e12:.1f} ps")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def crossings(times, values, level, falling):
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1], values[i]
        if (falling and before > level >= after) or (not falling and before < level <= after):
            found.append(times[i - 1] + (level - before) * (times[i] - times[i - 1]) / (after - before))
    return found


def slicer_reads(times, columns, vdd, slicers=SLICERS):
    """For each slicer and each falling edge of its phi: in - ref just before it (mV) and the
    SR latch's decision after it. Edges whose decision falls beyond the run are left out."""
    half_level = vdd / 2
    reads = {}
    for slicer in slicers:
        phi = columns[f"phi_{HALF[slicer]}"]
        rows = []
        for edge in crossings(times, phi, half_level, falling=True):
            if edge - READ_BEFORE < times[0] or edge + DECIDED_AFTER > times[-1]:
                continue
            at = edge - READ_BEFORE
            difference = value_at(times, columns["in"], at) - value_at(times, columns[f"ref_{slicer}"], at)
            q = value_at(times, columns[f"q_{slicer}"], edge + DECIDED_AFTER)
            rows.append((edge, 1000 * difference, 1 if q > half_level else 0))
        reads[slicer] = rows
    return reads


def phase_widths(times, columns, vdd, falling, halves=("even", "odd")):
    """Widths of every full phase of the halves' phi at vdd/2: low phases (from a falling edge to
    the next rising one) when falling, high phases otherwise."""
    widths = []
    for half in halves:
        phi = columns[f"phi_{half}"]
        ends = crossings(times, phi, vdd / 2, falling=not falling)
        for start in crossings(times, phi, vdd / 2, falling=falling):
            later = [end for end in ends if end > start]
            if later:
                widths.append(later[0] - start)
    return widths


def low_phase(times, columns, vdd):
    """Shortest low phase of either phi, between a falling and the next rising edge at vdd/2."""
    widths = phase_widths(times, columns, vdd, falling=True)
    if not widths:
        raise BenchError("no full low phase of phi")
    return min(widths)


def high_phase(times, columns, vdd, halves=("even", "odd")):
    """Longest high phase of the halves' phi, between a rising and the next falling edge at vdd/2."""
    widths = phase_widths(times, columns, vdd, falling=False, halves=halves)
    if not widths:
        raise BenchError("no full high phase of phi")
    return max(widths)


def high_phase_span(times, columns, vdd, half):
    """Shortest and longest high phase of one half's phi."""
    widths = phase_widths(times, columns, vdd, falling=False, halves=(half,))
    if not widths:
        raise BenchError(f"no full high phase of phi_{half}")
    return min(widths), max(widths)


def listed(name, text, count, convert, what):
    """count comma-separated values of a setting, each through convert."""
    fields = text.split(",")
    if len(fields) != count:
        raise BenchError(f"{name} must hold {what}, not '{text}'")
    try:
        return [convert(field) for field in fields]
    except ValueError:
        raise BenchError(f"{name} holds a field that is not {'a number' if convert is float else 'a whole number'}: '{text}'")


def lane_phases():
    """The lane's own high phases of phi_even and phi_odd (s), from OFFSET_RESET_PS as 'even,odd' in ps."""
    text = os.environ.get("OFFSET_RESET_PS", "")
    values = listed("OFFSET_RESET_PS", text, 2, float, "the even and odd high phases in ps")
    if not all(math.isfinite(value) and 25.0 <= value <= 70.0 for value in values):
        raise BenchError(f"OFFSET_RESET_PS of {text} ps lies outside 25 to 70 ps")
    return {"even": values[0] * 1e-12, "odd": values[1] * 1e-12}


# TRIP POINT BRACKETS
class Bracket:
    """Greatest input that decided low and least input that decided high, in mV at the slicer."""

    def __init__(self, low, high):
        self.low = low
        self.high = high
        self.span = high - low
        self.seen_low = False
        self.seen_high = False
        self.ceiling = None

    def add(self, difference_mv, decision, after_high=False):
        """A read that follows a high decision only tells that the trip point lies below it,
        since the slicer's hysteresis moves the trip point after a high decision."""
        if after_high:
            if decision and (self.ceiling is None or difference_mv < self.ceiling):
                self.ceiling = difference_mv
            return
        if decision:
            if not self.seen_high or difference_mv < self.high:
                self.high = difference_mv
            self.seen_high = True
        else:
            if not self.seen_low or difference_mv > self.low:
                self.low = difference_mv
            self.seen_low = True

    def width(self):
        return self.high - self.low

    def resolved(self, resolution):
        return self.seen_low and self.seen_high and self.width() <= resolution

    def trip(self):
        if not (self.seen_low and self.seen_high):
            raise BenchError("trip point not bracketed")
        if self.low > self.high + RESOLUTION_MV:
            raise BenchError(f"decisions not monotonic: low at {self.low:.2f} mV, high at {self.high:.2f} mV")
        return (self.low + self.high) / 2

    def next_span(self, margin):
        """Span of the next round: the bracket widened by the margin, or the next span beyond
        the last one when every decision went the same way."""
        if self.seen_low and self.seen_high:
            return self.low - margin, self.high + margin
        if self.seen_low:
            return self.low, self.low + self.span
        if self.seen_high:
            return self.high - self.span, self.high
        if self.ceiling is not None:
            return self.ceiling - self.span, self.ceiling
        raise BenchError("no decision to go on from")


def settle_periods(jump_mv):
    """Periods held after a jump at the slicer input, so that the shelf's slow part moves the
    input by under 0.02 mV between the read and the sampling instant."""
    size = abs(jump_mv)
    if size < 2:
        return 0
    if size < 10:
        return 2
    if size < 40:
        return 4
    return 6


def plan_levels(spans, fits):
    """Source levels of one round, one a period, rising over the union of the spans. Returns
    (level, counted) pairs.

    spans maps a slicer to (low, high, spacing) of the differences (mV) to cover, fits a slicer
    to (gain, offset) of its difference against the source level (mV per V, mV). Overlapping
    spans share the finer grid. The shelf overshoots a rising step by about a quarter of it
    before it settles, so a gap between spans is crossed by landing 30 % short, holding while
    the overshoot decays, and climbing the rest in small steps. Every counted decision then
    follows a lower decision of its own slicer or a settled level, and no trip point is crossed
    from above."""
    gain = sum(fit[0] for fit in fits.values()) / len(fits)
    pieces = []
    for slicer, (low, high, spacing) in spans.items():
        slicer_gain, offset = fits[slicer]
        pieces.append([(low - offset) / slicer_gain, (high - offset) / slicer_gain, spacing / gain])
    pieces.sort()
    merged = []
    for low, high, step in pieces:
        if merged and low <= merged[-1][1] + min(step, merged[-1][2]):
            merged[-1][1] = max(merged[-1][1], high)
            merged[-1][2] = min(merged[-1][2], step)
        else:
            merged.append([low, high, step])

    entries = []
    previous = None
    for low, high, step in merged:
        count = max(1, math.ceil((high - low) / step - 1e-9))
        grid = [low + (high - low) * k / count for k in range(count + 1)]
        if previous is not None:
            jump = (grid[0] - previous) * gain
            if jump > APPROACH_STEP_MV:
                landing = grid[0] - 0.3 * (grid[0] - previous)
                entries += [(landing, False)] * (1 + settle_periods(0.7 * jump))
                climb = math.ceil(0.3 * jump / APPROACH_STEP_MV)
                entries += [(landing + (grid[0] - landing) * k / climb, True) for k in range(1, climb)]
        entries += [(level, True) for level in grid]
        previous = grid[-1]
    return entries


def fit_line(points):
    """Least-squares gain and offset of difference (mV) against source level (V)."""
    if len(points) < 2:
        raise BenchError("too few reads to fit the source level")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise BenchError("reads at one source level only")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if gain <= 0:
        raise BenchError("slicer input does not follow the source level")
    return gain, mean_y - gain * mean_x


# DECKS
class Bench:
    """The offset deck of one lane. Without targets both halves share one clock source low time,
    held so that the longest high phase of either phi is RESET_PHASE. With targets each half's
    source is held to its own high phase, as the lane's clock path gives it."""

    def __init__(self, work, header, netlist, vdd, offsets, targets=None):
        self.work = Path(work)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.offsets = offsets
        self.runs = 0
        self.retries = 0
        self.op_retries = 0
        self.lock = threading.Lock()
        self.shortest_low = None
        self.longest_high = None
        self.targets = targets
        self.source_low = {"even": SOURCE_LOW, "odd": SOURCE_LOW}
        self.high_spans = {"even": None, "odd": None}
        self.static = {}
        self.cal_static = {}
        self.cal_reads = {slicer: [] for slicer in SLICERS}

    def circuit(self, name, cal, trims, line, warm_trims=None, change=None):
        lines = [f"* offset bench {name}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {LANE_DECK}",
                 "Vdd vdd 0 {vdd}",
                 "Vss vss 0 0",
                 f"Vcal cal 0 {'{vdd}' if cal else 0}",
                 ".options cshunt=1e-17"]

        # CLOCK SOURCES
        for half, delay in (("even", SOURCE_DELAY), ("odd", SOURCE_DELAY + PERIOD / 2)):
            lines += [f"Vck_{half} ck_{half} 0 pulse({{vdd}} 0 {delay * 1e12:.2f}p 12p 12p "
                      f"{self.source_low[half] * 1e12:.3f}p {PERIOD * 1e12:.1f}p)",
                      f"Rck_{half} ck_{half} ckr_{half} {{100*res_scale}}",
                      f"Xck_{half} ckr_{half} phi_{half} vdd vss offset_clock_driver"]

        # LINE AND LANE
        # With warm_trims the trim inputs are sources that hold those codes until the change and
        # the run's own codes after it.
        nets = []
        for slicer in SLICERS:
            if warm_trims is None:
                nets += trim_nets(trims[slicer])
                continue
            for bit, (before, after) in enumerate(zip(trim_nets(warm_trims[slicer]), trim_nets(trims[slicer]))):
                net = f"trim_{slicer}{5 - bit}"
                levels = [self.vdd if level == "vdd" else 0.0 for level in (before, after)]
                lines.append(f"V{net} {net} 0 pwl(0 {levels[0]} {change * 1e12:.2f}p {levels[0]} "
                             f"{(change + 10e-12) * 1e12:.2f}p {levels[1]})")
                nets.append(net)
        lines += [f"Vline line 0 {line}",
                  "Rline line pad {50*res_scale}",
                  "Xpad pad vss pad",
                  f"Xlane pad cal phi_even phi_odd {' '.join(nets)} vdd vss offset_lane",
                  ".control"]

        # Each offset is split between the two input devices, so that a positive offset moves
        # the trip point up as in the model.
        for slicer in SLICERS:
            shift = self.offsets[slicer] / 2000
            lines.append(f"alter @n.xlane.xslicer_{slicer}.nin[delvtrand]={shift:.7f}")
            lines.append(f"alter @n.xlane.xslicer_{slicer}.nref[delvtrand]={-shift:.7f}")
        return lines

    def transient(self, name, cal, trims, line_levels, periods, step, starts=None, extra=(), warm_trims=None):
        """Deck with the line as a staircase of source levels, one a period, changed 31 ps
        before each even sampling edge. starts holds initial voltages of lane nodes (V), and
        extra names further lane nodes to record. With warm_trims the trims hold those codes for
        the first CAL_WARM_PERIODS periods and change at the same place in the next."""
        points = [f"0 {line_levels[0]:.6f}"]
        for k in range(1, len(line_levels)):
            change = SOURCE_DELAY + k * PERIOD - PERIOD / 4
            points.append(f"{(change - 5e-12) * 1e12:.2f}p {line_levels[k - 1]:.6f}")
            points.append(f"{(change + 5e-12) * 1e12:.2f}p {line_levels[k]:.6f}")
        change = SOURCE_DELAY + CAL_WARM_PERIODS * PERIOD - PERIOD / 4
        lines = self.circuit(name, cal, trims, f"pwl({' '.join(points)})", warm_trims, change)
        if starts:
            lines.insert(lines.index(".control"),
                         ".ic " + " ".join(f"v(xlane.{node})={value:.7f}" for node, value in starts.items()))
        vectors = ["phi_even", "phi_odd", "xlane.in"] + [f"xlane.ref_{s}" for s in SLICERS] + \
            [f"xlane.d{s}" for s in SLICERS] + [f"xlane.{node}" for node in extra]
        stop = SOURCE_DELAY + periods * PERIOD + 100e-12
        lines.insert(lines.index(".control") + 1, "save " + " ".join(f"v({vector})" for vector in vectors))
        lines += [f"tran 2p {stop * 1e12:.1f}p 0 {step * 1e12:.0f}p",
                  f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors),
                  "echo offset_run_complete", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, text_for_step):
        deck = self.work / f"{name}.sp"
        log = self.work / f"{name}.log"

        def attempt(step, shunt):
            text = text_for_step(step)
            if shunt:
                text = text.replace(".options cshunt=1e-17", ".options cshunt=1e-17 rshunt=1e15", 1)
            deck.write_text(text)
            with open(log, "w") as output:
                status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, stdout=output,
                                        stderr=subprocess.STDOUT).returncode
            return status, log.read_text(errors="replace")

        # A run that stalls on "timestep too small" is repeated once with a 2 ps step limit. The
        # kit's models stall the trapezoidal rule at the clock driver now and then with longer steps.
        # An operating point that fails every stepping is repeated with 1e15 ohm from every node to
        # ground. With some named offsets the clock gates' MOS capacitors left the matrix singular
        # (ss_cold), and the shunt moves nothing else by a measurable amount.
        for step in (4e-12, 2e-12):
            status, text = attempt(step, False)
            if re.search(r"source stepping failed", text, re.I):
                with self.lock:
                    self.op_retries += 1
                status, text = attempt(step, True)
            if not re.search(r"timestep too small", text, re.I):
                break
            with self.lock:
                self.retries += 1
        if status != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {status})")
        if re.search(r"timestep too small|^error|aborted", text, re.I | re.M):
            raise BenchError(f"{deck.name} stopped early, see {log.name}")
        if "offset_run_complete" not in text:
            raise BenchError(f"{deck.name} did not reach its end")
        with self.lock:
            self.runs += 1
        return text

    def waveform(self, name, cal, trims, line_levels, periods, starts=None, extra=(), warm_trims=None):
        self.run(name, lambda step: self.transient(name, cal, trims, line_levels, periods, step, starts, extra,
                                                   warm_trims))
        names = ["phi_even", "phi_odd", "in"] + [f"ref_{s}" for s in SLICERS] + [f"q_{s}" for s in SLICERS] + \
            list(extra)
        times, columns = read_table(self.work / f"{name}.txt", names)
        width = low_phase(times, columns, self.vdd)
        reset = high_phase(times, columns, self.vdd)
        spans = {half: high_phase_span(times, columns, self.vdd, half) for half in ("even", "odd")}
        with self.lock:
            self.shortest_low = width if self.shortest_low is None else min(self.shortest_low, width)
            self.longest_high = reset if self.longest_high is None else max(self.longest_high, reset)
            for half, (short, long) in spans.items():
                known = self.high_spans[half]
                self.high_spans[half] = (short, long) if known is None else (min(known[0], short), max(known[1], long))
        return times, columns

    def simulate(self, name, cal, trims, line_levels, periods, warm_trims=None):
        times, columns = self.waveform(name, cal, trims, line_levels, periods, warm_trims=warm_trims)
        return slicer_reads(times, columns, self.vdd)

    # CLOCK CALIBRATION
    def clock_calibration(self):
        """Source low time that leaves phi high for its target, by secant steps on short runs.

        The driver's duty moves with the corner, so a fixed source low time would give a reset
        phase a few ps off at some corners."""
        zero = {slicer: 0 for slicer in SLICERS}
        shared = self.targets is None
        targets = {"even": RESET_PHASE, "odd": RESET_PHASE} if shared else self.targets
        groups = [("even", "odd")] if shared else [("even",), ("odd",)]
        # The phase reads of one half move by about 0.1 ps with the time steps that the other half's
        # edges set, so the lane's phases are held to a wider tolerance, and a secant over a move of
        # the source shorter than SECANT_STEP_MIN keeps the slope that it had.
        tolerance = RESET_TOLERANCE if shared else LANE_CLOCK_TOLERANCE
        shortest = 0.0 if shared else SECANT_STEP_MIN
        last = {group: None for group in groups}
        slope = {group: -1.0 for group in groups}
        names = ["phi_even", "phi_odd", "in"] + [f"ref_{s}" for s in SLICERS] + [f"q_{s}" for s in SLICERS]
        for step in range(CLOCK_STEPS):
            name = f"clock_{step}"
            self.run(name, lambda limit: self.transient(name, False, zero, [STATIC_LEVELS[0]], CLOCK_PERIODS, limit))
            times, columns = read_table(self.work / f"{name}.txt", names)
            settled = True
            for group in groups:
                reset = high_phase(times, columns, self.vdd, group)
                target = targets[group[0]]
                if abs(reset - target) <= tolerance:
                    continue
                settled = False
                source = self.source_low[group[0]]
                if last[group] is not None and abs(source - last[group][0]) >= shortest:
                    slope[group] = (reset - last[group][1]) / (source - last[group][0])
                    if not slope[group] < 0.0:
                        raise BenchError(f"phi high phase moves {slope[group]:.2f} ps a ps of source low time")
                    # A step far from the nominal -1 is taken at the nearer of -2 and -0.5 (at ff_hot
                    # with doubled wire the first step gave -2.07), and the phase is still held to
                    # its tolerance within CLOCK_STEPS runs below.
                    slope[group] = min(max(slope[group], -2.0), -0.5)
                last[group] = (source, reset)
                for half in group:
                    self.source_low[half] = source + (target - reset) / slope[group]
            if settled:
                return
        raise BenchError(f"phi high phase is {reset * 1e12:.2f} ps after the calibration, not "
                         f"{target * 1e12:.2f} ps")

    # UNDISTURBED INPUT
    def static_levels(self):
        """in - ref at each slicer from operating points with the clocks at rest, so with no
        kickback on in or ref: two line levels in operation, and the line low in calibration."""
        zero = {slicer: 0 for slicer in SLICERS}

        def text(step):
            lines = self.circuit("static", False, zero, "0")
            for k, level in enumerate(STATIC_LEVELS):
                lines += [f"alter vline dc = {level}", "op"]
                for slicer in SLICERS:
                    lines += [f"let difference = 1000 * (v(xlane.in) - v(xlane.ref_{slicer}))",
                              f"echo static_{k}_{slicer} = $&difference"]
            lines += ["alter vline dc = 0", f"alter vcal dc = {self.vdd}", "op"]
            for slicer in SLICERS:
                lines += [f"let difference = 1000 * (v(xlane.in) - v(xlane.ref_{slicer}))",
                          f"echo static_cal_{slicer} = $&difference"]
            lines += ["echo offset_run_complete", ".endc", ".end"]
            return "\n".join(lines) + "\n"

        names = [f"static_{k}_{s}" for k in range(len(STATIC_LEVELS)) for s in SLICERS] + \
            [f"static_cal_{s}" for s in SLICERS]
        figures = parse_figures(self.run("static", text), names)
        values = {name: float(text) for name, text in figures.items()}
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError("an operating point at rest gave a value that is not finite")
        for slicer in SLICERS:
            points = [(level, values[f"static_{k}_{slicer}"]) for k, level in enumerate(STATIC_LEVELS)]
            self.static[slicer] = fit_line(points)
            self.cal_static[slicer] = values[f"static_cal_{slicer}"]

    def undisturbed(self, slicer, source, difference_mv):
        """Kickback residue of a read: in - ref just before the edge less its level at rest."""
        gain, offset = self.static[slicer]
        return difference_mv - (offset + gain * source)

    # CALIBRATION
    def calibrate(self):
        """offset_cal's search on all four slicers at once, line low, one run a vote.

        In the lane a slicer enters each vote with the kickback residue standing and with the
        decisions of the vote before. A run starts from an operating point without the residue,
        and in - ref falls by 2 to 3 mV over the warm-up, so a warm-up at the vote's own codes
        brought every slicer near its turn in from above, and the vote turned where a slicer that
        has just decided high turns. The warm-up therefore runs at the codes of the vote before,
        and the codes change before the flush."""
        trims = {slicer: 0 for slicer in SLICERS}
        votes = {slicer: [] for slicer in SLICERS}
        length = replay_trim("even", [])[3]
        finished = {}
        first = CAL_WARM_PERIODS + CAL_FLUSH_PERIODS
        previous = dict(trims)
        for step in range(SEARCH_STEPS):
            reads = self.simulate(f"cal_{step}", True, trims, [0.0], first + length, previous)
            previous = dict(trims)
            for slicer in SLICERS:
                votes_read = reads[slicer][first:first + length]
                decisions = [decision for _, _, decision in votes_read]
                if len(decisions) != length:
                    raise BenchError(f"vote {step} of {slicer} has {len(decisions)} decisions, not {length}")
                self.cal_reads[slicer] += [difference for _, difference, _ in votes_read]
                votes[slicer].append("".join(str(decision) for decision in decisions))
                code, done, saturated, _ = replay_trim(HALF[slicer], votes[slicer])
                trims[slicer] = code
                if done:
                    finished[slicer] = saturated
        if set(finished) != set(SLICERS):
            raise BenchError("offset_cal did not finish within six votes")
        return trims, finished, length

    # TRIP SEARCH
    def trip_points(self, name, trims, windows, resolution, coarse):
        """Trip point of each slicer through the pad in operation.

        The line steps through source levels, and each decision is paired with in - ref just
        before its edge. The bracket takes only decisions that follow a low decision of the same
        slicer, so every trip point is the one that a rising input meets after a low decision.
        The trip point is then taken back to the input at rest by the kickback residue of the
        reads near it. windows maps a slicer to the span (mV) searched first, on a grid of
        coarse mV. Returns the trip point at rest and the residue for each slicer."""
        brackets = {slicer: Bracket(*windows[slicer]) for slicer in SLICERS}
        fits = dict(self.static)
        last_reads = {}
        for round_number in range(SEARCH_ROUNDS):
            # A span beyond the last, for a slicer whose decisions all went one way, is searched
            # on the coarse grid again.
            spans = {}
            for slicer, bracket in brackets.items():
                if bracket.resolved(resolution):
                    continue
                if round_number == 0:
                    spans[slicer] = (*windows[slicer], coarse)
                elif bracket.seen_low and bracket.seen_high:
                    spans[slicer] = (*bracket.next_span(TRIP_MARGIN_MV), 0.8 * resolution)
                else:
                    spans[slicer] = (*bracket.next_span(TRIP_MARGIN_MV), coarse)
            if not spans:
                break
            # The kickback residue builds up over the first periods after the operating point and
            # pulls the input down, so the warm-up sits below the first level and the first
            # counted decisions climb from it.
            entries = plan_levels(spans, fits)
            gain = sum(fit[0] for fit in fits.values()) / len(fits)
            first = entries[0][0]
            warm = first - WARM_DROP_MV / gain
            levels = [warm] * TRIP_WARM_PERIODS
            climb = math.ceil(WARM_DROP_MV / APPROACH_STEP_MV)
            entries = [(warm + (first - warm) * k / climb, True) for k in range(1, climb)] + entries
            counted = []
            for level, counts in entries:
                if counts:
                    counted.append(len(levels))
                levels.append(level)
            reads = self.simulate(f"{name}_{round_number}", False, trims, levels, len(levels))
            for slicer in SLICERS:
                rows = reads[slicer]
                if len(rows) != len(levels):
                    raise BenchError(f"{name}: {len(rows)} decisions of {slicer} for {len(levels)} levels")
                points = []
                for period in counted:
                    _, difference, decision = rows[period]
                    brackets[slicer].add(difference, decision, rows[period - 1][2] == 1)
                    points.append((levels[period], difference))
                if slicer in spans:
                    last_reads[slicer] = points
                if len({level for level, _ in points}) > 1:
                    fits[slicer] = fit_line(points)
        unresolved = [slicer for slicer, bracket in brackets.items() if not bracket.resolved(resolution)]
        if unresolved:
            raise BenchError(f"{name}: no trip point within {resolution} mV after {SEARCH_ROUNDS} rounds "
                             f"for {', '.join(unresolved)}")

        trips = {}
        residues = {}
        for slicer, bracket in brackets.items():
            trip = bracket.trip()
            near = [self.undisturbed(slicer, source, difference) for source, difference in last_reads[slicer]
                    if abs(difference - trip) <= RESIDUE_SPAN_MV]
            if not near:
                raise BenchError(f"{name}: no read of {slicer} near its trip point")
            residues[slicer] = sum(near) / len(near)
            trips[slicer] = trip - residues[slicer]
        return trips, residues


# MODEL FIGURES
# The lane model's slicer offset and trim curve. Each is the named offset at which a short vote at
# the calibration level turns from high to low, found by bisection on all four slicers at once with
# the line low and cal high, so the figures are those that offset_cal meets. A named offset moves
# the input pair's threshold and so acts exactly like an input step.
MODEL_WARM_PERIODS = 6
MODEL_DECISIONS = 8
# The trim's weights are not exactly binary. The bottom-plate wire of each capacitor takes a larger
# share of the small ones, so with doubled wire the steps from 7 to 8 and from 15 to 16 are several
# times the first. The codes on both sides of each carry are measured, so that the model's straight
# lines between measured codes follow the curve.
TRIM_CODES = (1, 3, 4, 7, 8, 15, 16, 31)
# Each magnitude is run down (positive code) on one half and up on the other, four runs of four.
# The low codes take the finest resolution, since their moves are a few mV.
TRIM_RUNS = (("trim_low", {"eh": 1, "el": -3, "oh": -1, "ol": 3}, 0.1),
             ("trim_four", {"eh": 4, "el": -7, "oh": -4, "ol": 7}, 0.2),
             ("trim_eight", {"eh": 8, "el": -15, "oh": -8, "ol": 15}, 0.3),
             ("trim_large", {"eh": 16, "el": -31, "oh": -16, "ol": 31}, 0.5))
TRIM_WINDOWS = {1: (-1.0, 5.0), 3: (1.0, 11.0), 4: (2.0, 14.0), 7: (5.0, 25.0), 8: (8.0, 32.0), 15: (15.0, 50.0),
                16: (20.0, 58.0), 31: (35.0, 95.0)}
TURN_RESOLUTION_MV = 0.0625   # of the turn at trim 0, which every move is taken from
RESIDUAL_SPAN_MV = 9.0        # residual at the trained codes searched this far either side of the seed
WINDOW_EXTENSIONS = 3         # further windows of a turn that lies beyond its first


def majority(decisions):
    """offset_cal's vote: high on more than half, a tie is low."""
    return 2 * sum(decisions) > len(decisions)


def any_high(decisions):
    return any(decisions)


def vote_turns(bench, name, trims, windows, resolution, vote):
    """Named offset (mV) of each slicer at which its vote turns from high to low. A slicer whose
    vote went one way over its whole window is searched again in the next window of the same width
    beyond it, up to WINDOW_EXTENSIONS times, and then fails. The other slicers are held near their
    turns in those runs."""
    windows = dict(windows)
    found = {}
    for extension in range(WINDOW_EXTENSIONS + 1):
        spans = {slicer: list(windows[slicer]) for slicer in SLICERS}
        seen = {slicer: set() for slicer in SLICERS}
        widest = max(high - low for low, high in windows.values())
        tag = name if extension == 0 else f"{name}_beyond{extension}"
        for number in range(max(1, math.ceil(math.log2(widest / resolution)))):
            middle = {slicer: sum(spans[slicer]) / 2 for slicer in SLICERS}
            bench.offsets = middle
            reads = bench.simulate(f"{tag}_{number}", True, trims, [0.0], MODEL_WARM_PERIODS + MODEL_DECISIONS)
            for slicer in SLICERS:
                decisions = [decision for _, _, decision in reads[slicer][MODEL_WARM_PERIODS:]]
                if len(decisions) != MODEL_DECISIONS:
                    raise BenchError(f"{name}: {len(decisions)} decisions of {slicer}, not {MODEL_DECISIONS}")
                high = vote(decisions)
                seen[slicer].add(high)
                spans[slicer][0 if high else 1] = middle[slicer]
        for slicer in SLICERS:
            if slicer not in found and len(seen[slicer]) == 2:
                found[slicer] = sum(spans[slicer]) / 2
        stuck = [slicer for slicer in SLICERS if slicer not in found]
        if not stuck:
            return found
        for slicer in SLICERS:
            low, high = windows[slicer]
            if slicer in found:
                windows[slicer] = (found[slicer] - resolution, found[slicer] + resolution)
            elif True in seen[slicer]:
                windows[slicer] = (high, 2 * high - low)
            else:
                windows[slicer] = (2 * low - high, low)
    raise BenchError(f"{name}: the vote of {', '.join(stuck)} did not turn within {WINDOW_EXTENSIONS} windows "
                     f"beyond its first")


def model_figures(bench):
    """Offset at trim 0, trim curve and hysteresis of the four slicers, in mV of in - ref at rest.

    The model decides high when in - ref exceeds its offset, so the offset is the calibration level
    at rest less the named offset at which the vote turns. A trim code's move is the change of that
    named offset on the same slicer, and the hysteresis is how far above it the first high decision
    goes too."""
    bench.static_levels()
    zero = {slicer: 0 for slicer in SLICERS}
    turn = vote_turns(bench, "turn", zero, {slicer: (-4.0, 12.0) for slicer in SLICERS}, TURN_RESOLUTION_MV,
                      majority)

    down, up = {}, {}
    for name, codes, resolution in TRIM_RUNS:
        windows = {}
        for slicer, code in codes.items():
            low, high = TRIM_WINDOWS[abs(code)]
            windows[slicer] = (turn[slicer] + low, turn[slicer] + high) if code > 0 else \
                (turn[slicer] - high, turn[slicer] - low)
        moved = vote_turns(bench, name, dict(codes), windows, resolution, majority)
        for slicer, code in codes.items():
            move = moved[slicer] - turn[slicer]
            if code > 0:
                down[code] = move
            else:
                up[-code] = -move
    last = vote_turns(bench, "any", zero, {slicer: (turn[slicer] - 0.25, turn[slicer] + 7.75) for slicer in SLICERS},
                      0.125, any_high)

    return {
        "offsets": {slicer: bench.cal_static[slicer] - turn[slicer] for slicer in SLICERS},
        "down": [down[code] for code in TRIM_CODES], "up": [up[code] for code in TRIM_CODES],
        "hysteresis": {slicer: last[slicer] - turn[slicer] for slicer in SLICERS},
    }


def residual_figures(bench, trims, seeds):
    """Turn of each slicer's vote at the given trims, with its named seed as the middle of the search.
    The residual is the seed less that turn: what the trims leave of the seed's offset, in mV."""
    windows = {slicer: (seeds[slicer] - RESIDUAL_SPAN_MV, seeds[slicer] + RESIDUAL_SPAN_MV) for slicer in SLICERS}
    turn = vote_turns(bench, "residual", trims, windows, 0.25, majority)
    return turn, {slicer: seeds[slicer] - turn[slicer] for slicer in SLICERS}


# KICK
# The slicers' own kick on what they compare, read on a quiet line at the lane's phases: in - ref at
# each sampling instant (falling phi edge plus the aperture) less in - ref at the same line level with
# the clocks at rest, the mean over the two slicers of a half. It holds the standing residue of the
# kickback as well as the kick of the instant, as the offset that calibration trims does.
#
# Each level has two runs with the line held. The references settle through the DAC's output with
# its time constant of 3 to 6 ns (25 to 46 periods), so the run that is read starts them at their
# clocked steady state. In the first run el and ol start KICK_SPREAD_MV below eh and oh. The drift
# of a reference over the last KICK_SPAN periods is affine in its start, so the two slicers of a
# half give the slope and the start at which the drift vanishes, and the second run starts both
# there. The input settles from its operating point within the run, and KICK_READS instants of each
# half are averaged at its end. A level whose input still moves more than KICK_SETTLED_MV a period
# at a read, or whose references started further than that from their zero-drift start, fails.
KICK_SOURCE_LEVELS = (0.0, 0.15, 0.30, 0.45, 0.60)   # V at the line source, about 38 to 262 mV at the slicers
KICK_PERIODS = 14
KICK_READS = 2
KICK_SPAN = 6
KICK_SPREAD_MV = 2.0
KICK_SETTLED_MV = 0.05
KICK_NODES = ("vref_mid", "vref_hi")   # recorded for their drift, not read


def rest_inputs(bench, levels):
    """Slicer input and references (mV) with the clocks at rest, in operation, at each line source
    level: one dict a level, with keys in and ref_S."""
    zero = {slicer: 0 for slicer in SLICERS}
    nodes = ["in"] + [f"ref_{slicer}" for slicer in SLICERS]

    def text(step):
        lines = bench.circuit("rest", False, zero, "0")
        for k, level in enumerate(levels):
            lines += [f"alter vline dc = {level}", "op"]
            for node in nodes:
                lines += [f"let value = 1000 * v(xlane.{node})", f"echo rest_{k}_{node} = $&value"]
        lines += ["echo offset_run_complete", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    names = [f"rest_{k}_{node}" for k in range(len(levels)) for node in nodes]
    found = parse_figures(bench.run("rest", text), names)
    values = [{node: float(found[f"rest_{k}_{node}"]) for node in nodes} for k in range(len(levels))]
    if not all(math.isfinite(value) for level in values for value in level.values()):
        raise BenchError("an operating point at rest gave a value that is not finite")
    return values


def instant_values(times, columns, vdd, half, column, aperture, count):
    """A column (mV) at the first count falling edges of the half's phi, each plus the aperture."""
    edges = crossings(times, columns[f"phi_{half}"], vdd / 2, falling=True)
    if len(edges) < count:
        raise BenchError(f"{len(edges)} falling edges of phi_{half}, not {count}")
    return [1000 * value_at(times, columns[column], edge + aperture) for edge in edges[:count]]


def half_slicers(half):
    return [slicer for slicer in SLICERS if HALF[slicer] == half]


def kick_instants(bench, name, level, starts, aperture):
    """One run with the line held at level and each reference started at starts (mV): in, the half's
    references and KICK_NODES at each sampling instant of each half (mV)."""
    zero = {slicer: 0 for slicer in SLICERS}
    initial = {f"ref_{slicer}": value / 1000 for slicer, value in starts.items()}
    times, columns = bench.waveform(name, False, zero, [level], KICK_PERIODS, initial, KICK_NODES)
    return {half: {column: instant_values(times, columns, bench.vdd, half, column, aperture, KICK_PERIODS)
                   for column in ["in"] + [f"ref_{slicer}" for slicer in half_slicers(half)] + list(KICK_NODES)}
            for half in ("even", "odd")}


def span_drift(values):
    """Move of a node (mV) over the last KICK_SPAN periods of a run."""
    if len(values) <= KICK_SPAN:
        raise BenchError(f"{len(values)} instants, not more than the span of {KICK_SPAN}")
    return values[-1] - values[-1 - KICK_SPAN]


def settled_starts(instants, starts):
    """From a run with the two references of each half started apart: each half's zero-drift start
    (mV) and the slope of the drift against the start."""
    found, slopes = {}, {}
    for half in ("even", "odd"):
        high, low = half_slicers(half)
        drift = {slicer: span_drift(instants[half][f"ref_{slicer}"]) for slicer in (high, low)}
        slope = (drift[high] - drift[low]) / (starts[high] - starts[low])
        # A start above the steady state drifts down by part of its distance, so the slope lies
        # between -1 and 0.
        if not -1.0 < slope < 0.0:
            raise BenchError(f"drift of the {half} references moves {slope:.4f} mV a mV of start, not -1 to 0")
        found.update({slicer: starts[high] - drift[high] / slope for slicer in (high, low)})
        slopes[half] = slope
    return found, slopes


def pair_move(values):
    """Move a period (mV) of the mean over the last two instants against the mean over the two before.
    Near a slicer's threshold its decisions alternate, and with them its kickback, so the input of a
    settled level still steps by about 0.05 mV from one period to the next (ff_cold). Means over two
    periods keep that out of the move."""
    if len(values) < 4:
        raise BenchError(f"{len(values)} instants, fewer than the four that a move needs")
    return abs(values[-1] + values[-2] - values[-3] - values[-4]) / 4


def settling(instants, slopes):
    """Largest move of the input and of any recorded reference a period at the reads (mV), and the
    largest distance of a reference's start from its zero-drift start (mV), from a run."""
    move, drift, distance = 0.0, 0.0, 0.0
    for half, columns in instants.items():
        for column, values in columns.items():
            if column == "in":
                move = max(move, pair_move(values))
            else:
                drift = max(drift, max(abs(values[j] - values[j - 1])
                                       for j in range(len(values) - KICK_READS, len(values))))
        for slicer in half_slicers(half):
            distance = max(distance, abs(span_drift(columns[f"ref_{slicer}"]) / slopes[half]))
    return move, drift, distance


def check_settled(level, move, distance):
    if not move <= KICK_SETTLED_MV:
        raise BenchError(f"kick level {level}: the input moves {move:.3f} mV a period at a read, "
                         f"more than {KICK_SETTLED_MV} mV")
    if not distance <= KICK_SETTLED_MV:
        raise BenchError(f"kick level {level}: a reference started {distance:.3f} mV from its steady state, "
                         f"more than {KICK_SETTLED_MV} mV")


def kick_figures(bench, aperture):
    """Input level at rest, the kick of each half against it, one value a line level, and the
    settling of the runs read."""
    rest = rest_inputs(bench, KICK_SOURCE_LEVELS)
    kicks = {"even": [], "odd": []}
    settle = {"input_move": 0.0, "reference_drift": 0.0, "reference_distance": 0.0, "reference_start": []}
    for k, level in enumerate(KICK_SOURCE_LEVELS):
        spread = {slicer: rest[k][f"ref_{slicer}"] - (KICK_SPREAD_MV if slicer in ("el", "ol") else 0.0)
                  for slicer in SLICERS}
        starts, slopes = settled_starts(kick_instants(bench, f"kick_{k}_spread", level, spread, aperture), spread)
        instants = kick_instants(bench, f"kick_{k}", level, starts, aperture)
        move, drift, distance = settling(instants, slopes)
        check_settled(k, move, distance)
        settle["input_move"] = max(settle["input_move"], move)
        settle["reference_drift"] = max(settle["reference_drift"], drift)
        settle["reference_distance"] = max(settle["reference_distance"], distance)
        settle["reference_start"].append(sum(starts[slicer] - rest[k][f"ref_{slicer}"] for slicer in SLICERS)
                                         / len(SLICERS))
        for half, columns in instants.items():
            total = 0.0
            for slicer in half_slicers(half):
                read = sum(columns["in"][j] - columns[f"ref_{slicer}"][j] for j in range(-KICK_READS, 0)) / KICK_READS
                total += read - (rest[k]["in"] - rest[k][f"ref_{slicer}"])
            kicks[half].append(total / len(half_slicers(half)))
    return [level["in"] for level in rest], kicks, settle


def check_reset_phase(bench):
    """Bench offset's reset phase may be no longer than the row's shortest. In the other modes every
    high phase of a half must lie within LANE_PHASE_TOLERANCE of the lane's own."""
    if bench.targets is None:
        if bench.longest_high > RESET_LIMIT:
            raise BenchError(f"phi high phase of {bench.longest_high * 1e12:.2f} ps is longer than "
                             f"{RESET_PHASE * 1e12:.0f} ps")
        return
    for half, target in bench.targets.items():
        short, long = bench.high_spans[half]
        if short < target - LANE_PHASE_TOLERANCE or long > target + LANE_PHASE_TOLERANCE:
            raise BenchError(f"phi_{half} high phase runs from {short * 1e12:.2f} to {long * 1e12:.2f} ps, "
                             f"not {target * 1e12:.2f} ps")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def print_clock(bench):
    print(f"phi_low_ps = {bench.shortest_low * 1e12:.2f}")
    print(f"phi_high_ps = {bench.longest_high * 1e12:.2f}")
    for half in ("even", "odd"):
        print(f"phi_high_{half}_ps = {bench.high_spans[half][1] * 1e12:.2f}")
        print(f"source_low_{half}_ps = {bench.source_low[half] * 1e12:.2f}")
    if bench.targets is not None:
        for half in ("even", "odd"):
            print(f"lane_phase_{half}_ps = {bench.targets[half] * 1e12:.2f}")
    print(f"simulations = {bench.runs}")
    print(f"step_retries = {bench.retries}")
    print(f"operating_point_retries = {bench.op_retries}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


def model_main(work, header, netlist, vdd):
    bench = Bench(work, header, netlist, vdd, {slicer: 0.0 for slicer in SLICERS}, lane_phases())
    bench.clock_calibration()
    found = model_figures(bench)
    check_reset_phase(bench)
    for slicer in SLICERS:
        print(f"slicer_offset_{slicer}_mv = {found['offsets'][slicer]:.3f}")
    for slicer in SLICERS:
        print(f"cal_difference_{slicer}_mv = {bench.cal_static[slicer]:.3f}")
    for slicer in SLICERS:
        print(f"hysteresis_{slicer}_mv = {found['hysteresis'][slicer]:.3f}")
    for code, down, up in zip(TRIM_CODES, found["down"], found["up"]):
        print(f"trim_down_{code}_mv = {down:.3f}")
        print(f"trim_up_{code}_mv = {up:.3f}")
    print_clock(bench)


def named_seeds(lane):
    result = subprocess.run([str(MODEL), "mismatch"], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"babrx-model mismatch failed: {result.stderr.strip()}")
    named = parse_mismatch(result.stdout)
    return named, {slicer: named[(lane, slicer)] for slicer in SLICERS}


def parse_trims(text):
    """OFFSET_TRIMS as four signed codes, eh el oh ol, a positive code moving the trip point down."""
    codes = listed("OFFSET_TRIMS", text, 4, int, "four codes")
    for code in codes:
        trim_nets(code)
    return dict(zip(SLICERS, codes))


def residual_main(work, header, netlist, vdd):
    lane = lane_number()
    _, seeds = named_seeds(lane)
    trims = parse_trims(os.environ.get("OFFSET_TRIMS", ""))
    bench = Bench(work, header, netlist, vdd, dict(seeds), lane_phases())
    bench.clock_calibration()
    turn, residual = residual_figures(bench, trims, seeds)
    check_reset_phase(bench)
    print(f"lane = {lane}")
    for slicer in SLICERS:
        print(f"trim_{slicer} = {trims[slicer]}")
        print(f"named_{slicer}_mv = {seeds[slicer]:.3f}")
        print(f"turn_{slicer}_mv = {turn[slicer]:.3f}")
        print(f"residual_{slicer}_mv = {residual[slicer]:.3f}")
    print_clock(bench)


def kick_main(work, header, netlist, vdd):
    text = os.environ.get("OFFSET_APERTURE_PS", "")
    try:
        aperture = float(text) * 1e-12
    except ValueError:
        raise BenchError(f"OFFSET_APERTURE_PS must be a number of ps, not '{text}'")
    if not 0.0 <= aperture <= 20e-12:
        raise BenchError(f"OFFSET_APERTURE_PS of {text} ps lies outside 0 to 20 ps")
    bench = Bench(work, header, netlist, vdd, {slicer: 0.0 for slicer in SLICERS}, lane_phases())
    bench.clock_calibration()
    rest, kicks, settle = kick_figures(bench, aperture)
    check_reset_phase(bench)
    print(f"kick_levels = {len(rest)}")
    for k, level in enumerate(rest):
        print(f"kick_level_{k}_mv = {level:.3f}")
        for half in ("even", "odd"):
            print(f"kick_{half}_{k}_mv = {kicks[half][k]:.3f}")
        print(f"kick_reference_start_{k}_mv = {settle['reference_start'][k]:.3f}")
    print(f"kick_input_move_mv = {settle['input_move']:.4f}")
    print(f"kick_reference_drift_mv = {settle['reference_drift']:.4f}")
    print(f"kick_reference_distance_mv = {settle['reference_distance']:.4f}")
    print_clock(bench)


def lane_number():
    lane = int(os.environ.get("OFFSET_LANE", "0"))
    if not 0 <= lane < 16:
        raise BenchError(f"OFFSET_LANE {lane} is not 0 to 15")
    return lane


def work_folder():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return work


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    modes = {"model": model_main, "residual": residual_main, "kick": kick_main}
    if len(sys.argv) == 2 and sys.argv[1] in modes:
        for tool in (MODEL,):
            if sys.argv[1] == "residual" and not tool.exists():
                raise BenchError(f"{tool} is missing, run make all first")
        modes[sys.argv[1]](work_folder(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           float(os.environ["SIGNOFF_VDD"]))
        return
    if sys.argv[1:]:
        raise BenchError("usage: offset.py [model|residual|kick]")
    for tool in (MODEL, REPLAY):
        if not tool.exists():
            raise BenchError(f"{tool} is missing, run make all first")

    # The lane of the named seeds comes from OFFSET_LANE, lane 0 unless set. OFFSET_RANGE=0
    # leaves out the trim range, and OFFSET_JOBS sets the simulations run at once (2).
    lane = lane_number()
    with_range = os.environ.get("OFFSET_RANGE", "1") != "0"
    jobs = int(os.environ.get("OFFSET_JOBS", "2"))
    if jobs < 1:
        raise BenchError("OFFSET_JOBS must be 1 or more")

    work = work_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    named, offsets = named_seeds(lane)
    bench = Bench(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, offsets)
    bench.static_levels()
    bench.clock_calibration()

    # The windows are on in - ref just before the edge, where the kickback residue adds to the
    # input at rest.
    zero = {slicer: 0 for slicer in SLICERS}
    before_windows = {slicer: (offsets[slicer] - 9, offsets[slicer] + 7) for slicer in SLICERS}

    def untrimmed():
        before, residues = bench.trip_points("before", zero, before_windows, RESOLUTION_MV, 2.0)
        spans = {}
        if with_range:
            for code in (31, -31):
                edge = {slicer: before[slicer] + residues[slicer] for slicer in SLICERS}
                if code > 0:
                    windows = {slicer: (edge[slicer] - 68, edge[slicer] - 36) for slicer in SLICERS}
                else:
                    windows = {slicer: (edge[slicer] + 36, edge[slicer] + 68) for slicer in SLICERS}
                tag = "trim_plus31" if code > 0 else "trim_minus31"
                spans[code] = bench.trip_points(tag, {slicer: code for slicer in SLICERS}, windows,
                                                RANGE_RESOLUTION_MV, 4.0)[0]
        return before, spans

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        calibration = pool.submit(bench.calibrate)
        untrimmed_job = pool.submit(untrimmed)
        trims, saturated, vote_decisions = calibration.result()
        after_windows = {slicer: (-6.0, 4.0) for slicer in SLICERS}
        after, after_residues = pool.submit(bench.trip_points, "after", trims, after_windows,
                                            RESOLUTION_MV, 1.0).result()
        before, spans = untrimmed_job.result()

    # RESULTS
    check_reset_phase(bench)
    cpu = cpu_seconds()
    cal_residue = sum(sum(bench.cal_reads[slicer]) / len(bench.cal_reads[slicer]) - bench.cal_static[slicer]
                      for slicer in SLICERS) / len(SLICERS)
    op_residue = sum(after_residues.values()) / len(SLICERS)
    systematic = sum(before[slicer] - offsets[slicer] for slicer in SLICERS) / len(SLICERS)

    print(f"lane = {lane}")
    print(f"vote_decisions = {vote_decisions}")
    for slicer in SLICERS:
        print(f"named_{slicer}_mv = {offsets[slicer]:.3f}")
    for slicer in SLICERS:
        print(f"before_{slicer}_mv = {before[slicer]:.3f}")
    for slicer in SLICERS:
        print(f"trim_{slicer} = {trims[slicer]}")
    for slicer in SLICERS:
        print(f"saturated_{slicer} = {1 if saturated[slicer] else 0}")
    for slicer in SLICERS:
        print(f"after_{slicer}_mv = {after[slicer]:.3f}")
    print(f"systematic_mv = {systematic:.3f}")
    print(f"cal_level_mv = {worst_by_size(bench.cal_static.values()):.3f}")
    print(f"residue_cal_mv = {cal_residue:.3f}")
    print(f"residue_op_mv = {op_residue:.3f}")
    print(f"source_gain = {sum(fit[0] for fit in bench.static.values()) / len(SLICERS) / 1000:.4f}")
    if with_range:
        up = min(spans[-31][slicer] - before[slicer] for slicer in SLICERS)
        down = min(before[slicer] - spans[31][slicer] for slicer in SLICERS)
        draws = list(named.values())
        least, up_left, down_left = headroom(up, down, draws, systematic)
        print(f"trim_range_up_mv = {up:.2f}")
        print(f"trim_range_down_mv = {down:.2f}")
        print(f"named_worst_mv = {abs(worst_by_size(draws)):.3f}")
        print(f"headroom_up_mv = {up_left:.2f}")
        print(f"headroom_down_mv = {down_left:.2f}")
        print(f"headroom_mv = {least:.2f}")
    print(f"phi_low_ps = {bench.shortest_low * 1e12:.2f}")
    print(f"phi_high_ps = {bench.longest_high * 1e12:.2f}")
    print(f"source_low_ps = {bench.source_low['even'] * 1e12:.2f}")
    print(f"simulations = {bench.runs}")
    print(f"step_retries = {bench.retries}")
    print(f"operating_point_retries = {bench.op_retries}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"before_trim_mv = {abs(worst_by_size(before.values())):.3f}")
    print(f"after_trim_mv = {abs(worst_by_size(after.values())):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
