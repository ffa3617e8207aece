#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SLICERS = ("eh", "el", "oh", "ol")
HALF_OF = {"eh": "even", "el": "even", "oh": "odd", "ol": "odd"}
CODES = 128
WORKERS = 2

# DAC SWEEP
# The DAC under test is eh. The other three take the complement of its code in one sweep, and
# their ends (0 at even codes, 127 at odd ones) in the other, so they change at every step.
SETTINGS = ("complement", "ends")
# The DAC settles through its internal wire loads. With them doubled at ss_hot, code 64 still
# read 1.1 mV high 180 ps into a 200 ps slot after the major carry's glitch, falling with a time
# constant of about 30 ps, so a slot is held twice as long.
CODE_HOLD = 400e-12
CODE_EDGE = 10e-12
SWEEP_STEP = 20e-12
SWEEP_RELTOL = 1e-5  # 1e-4 leaves the levels up to 25 uV off, about 1 % of a step
REST = "rest"  # slot with the line at 0 V, as in operation with the transmitter idle
SWEEP_CAPACITORS = ["c.xladder.chi", "c.xladder.cmid", "c.xinput.cmid"] + [f"c.xdac_{key}.cref" for key in SLICERS]

# TRIP SEARCH
# Each cluster puts four adjacent codes on the four slicers: the lowest and the third on the even
# half, the second and the highest on the odd half.
CLUSTERS = (0, 30, 62, 94, 124)
PLACES = {"el": 0, "ol": 1, "eh": 2, "oh": 3}
PERIOD = 125e-12
SOURCE_START = 20e-12  # first falling edge of the even clock source
PAD_CHANGE = 45e-12  # pad moves this long after each clock source edge, once the sample is taken
PAD_EDGE = 15e-12
MIN_ITERATIONS = 2
MAX_ITERATIONS = 10  # a trip point up to about 40 mV from where the search starts is bracketed
SPAN = 0.002  # a search ends once every trip point lies between decisions this close
DISORDER = 0.0003  # the input read at a sample scatters by up to about 0.1 mV
CONDITION = 0.012  # conditioning levels lie this far outside the cluster's refs
EARLY_READS = (10e-12, 15e-12, 20e-12, 25e-12)  # output difference read these long after the sample
SATURATION = 0.2  # an early difference beyond this has left its linear range
SATURATED_STEP = 0.001  # first step from a saturated sample
READ_AFTER = 70e-12  # decision read from the SR latch this long after the sample
NOMINAL_SLOPE = 30.0  # early output difference per volt of input, until samples give a slope
OVERSHOOT = 1.3  # a step from one side aims past the zero, so that the next run brackets it
MAX_MOVE = 0.006
MIN_MOVE = 0.0003
MAX_STEP = 2e-12

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def number(value, what):
    try:
        result = float(value)
    except ValueError:
        raise BenchError(f"{what}: '{value}' is not a number") from None
    if result != result or result in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: '{value}' is not a finite number")
    return result


def figures(text, names, source):
    """The named figures of a log, each exactly once and a finite number."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value)
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise BenchError(f"{source}: figure {name} found {len(values)} times")
        result[name] = number(values[0], f"{source}: {name}")
    return result


def ps(seconds):
    return f"{seconds * 1e12:.4f}p"


def bits(code):
    return [code >> bit & 1 for bit in reversed(range(7))]


def other_code(setting, code):
    return {"complement": CODES - 1 - code, "ends": (CODES - 1) * (code % 2)}[setting]


def pad_source(vdd, level):
    """Source level behind 50 ohm that puts the slicer input near level, through the 50 ohm
    termination and the shelf's DC gain of 0.75 about 3/14 of vdd."""
    centre = vdd * 3 / 14
    return 2 * (centre + (level - centre) / 0.75)


def nominal_ref(vdd, code):
    return vdd * 3 / 7 * code / CODES


# DECK PARTS
def front_end(code_nodes):
    """Pad, input, shelf, ladder and the four DACs wired as in rx_lane, with its wire loads."""
    text = """
* INPUT, SHELF AND REFERENCES
Rpad pad_source pad {50*res_scale}
Xpad pad 0 pad
Vcal cal 0 0
Xinput pad cal vref_mid in_raw vdd 0 rx_input
Xshelf in_raw in vdd 0 rx_shelf
Xladder vdd 0 vref_mid vref_hi vref_ladder
"""
    for key in SLICERS:
        text += f"Xdac_{key} vref_hi {' '.join(code_nodes[key])} ref_{key} vdd 0 threshold_dac\n"
    text += "\n* WIRE LOADS\n"
    for node in ("in_raw", "in", "vref_mid", "vref_hi") + tuple(f"ref_{key}" for key in SLICERS):
        text += f"Cw_{node} {node} 0 {{0.15f*cap_scale*wire_scale}}\n"
    return text


def level_source(name, node, levels):
    """A source that holds each slot's level for CODE_HOLD, with CODE_EDGE between slots."""
    points = [(0.0, levels[0])]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            when = slot * CODE_HOLD
            points += [(when - CODE_EDGE / 2, levels[slot - 1]), (when + CODE_EDGE / 2, levels[slot])]
    return f"{name} {node} 0 pwl(" + " ".join(f"{ps(t)} {v:.6g}" for t, v in points) + ")\n"


def dac_sweep_deck(prelude, vdd):
    """DAC eh at every code, with the other three DACs at each setting in turn and the pad where
    the slicer input meets that code's nominal level. The codes are counted in one transient, a
    slot each, and every slot prints ref_eh and vref_mid in mV at its end as sweep_ref_SETTING_CODE
    and sweep_mid_SETTING_CODE. Each setting starts with a rest slot at code 64 with the line at
    0 V, whose vref_mid is printed as sweep_rest_SETTING."""
    slots = [(setting, code) for setting in SETTINGS for code in (REST,) + tuple(range(CODES))]
    nodes = {key: [f"{key}{bit}" for bit in reversed(range(7))] for key in SLICERS}
    text = prelude + f"\n.options klu rshunt=1e9 reltol={SWEEP_RELTOL}\n\n* SUPPLY\nVdd vdd 0 {{vdd}}\n"
    text += front_end(nodes)
    text += "\n* PAD AND CODE SOURCES\n"
    text += level_source("Vpad", "pad_source", [0.0 if code == REST else pad_source(vdd, nominal_ref(vdd, code))
                                                for _, code in slots])
    codes = [(setting, CODES // 2 if code == REST else code) for setting, code in slots]
    for bit in range(7):
        text += level_source(f"Veh{bit}", f"eh{bit}", [vdd * (code >> bit & 1) for _, code in codes])
        levels = [vdd * (other_code(setting, code) >> bit & 1) for setting, code in codes]
        for key in SLICERS[1:]:
            text += level_source(f"V{key}{bit}", f"{key}{bit}", levels)
    # The decoupling capacitors on ref and vref_mid are made negligible so that every slot settles
    # within a few ps. The levels are DC values, and the capacitors are in place in the trip decks.
    text += "\n.control\n"
    for capacitor in SWEEP_CAPACITORS:
        text += f"alter {capacitor} capacitance=1e-18\n"
    text += f"tran {ps(SWEEP_STEP)} {ps(len(slots) * CODE_HOLD)}\n"
    for slot, (setting, code) in enumerate(slots):
        when = ps((slot + 1) * CODE_HOLD - SWEEP_STEP)
        if code == REST:
            text += (f"meas tran mid find v(vref_mid) at={when}\n"
                     f"let level = 1000*mid\necho \"sweep_rest_{setting} = $&level\"\n")
            continue
        text += (f"meas tran ref find v(ref_eh) at={when}\nmeas tran mid find v(vref_mid) at={when}\n"
                 f"let level = 1000*ref\necho \"sweep_ref_{setting}_{code} = $&level\"\n"
                 f"let level = 1000*mid\necho \"sweep_mid_{setting}_{code} = $&level\"\n")
    text += "echo sweep_done\n.endc\n.end\n"
    return text


def sweep_levels(log):
    """ref_eh and vref_mid in mV, per setting and code, and vref_mid at rest per setting, from the
    log of dac_sweep_deck."""
    if not re.search(r"^sweep_done\s*$", log, re.M):
        raise BenchError("DAC sweep did not reach its end")
    names = [f"sweep_{kind}_{setting}_{code}" for kind in ("ref", "mid") for setting in SETTINGS
             for code in range(CODES)]
    found = figures(log, names + [f"sweep_rest_{setting}" for setting in SETTINGS], "DAC sweep")
    return {setting: {"ref": [found[f"sweep_ref_{setting}_{code}"] for code in range(CODES)],
                      "mid": [found[f"sweep_mid_{setting}_{code}"] for code in range(CODES)],
                      "rest": found[f"sweep_rest_{setting}"]}
            for setting in SETTINGS}


# The source low time is fixed, so the reset phase moves a little with the corner. 76.8 ps
# leaves phi high for at most the 35 ps that reset_phase allows at every corner with the wire
# loads at 1x (33.9 ps at ss_hot), from the calibrated low times of the slicer testbench's driver.
SOURCE_LOW = 76.8e-12
JUNCTION_AREA = 1.24e-15  # a fin's drain junction, as in clock_spine
JUNCTION_PERIMETER = 92e-9


def clock_driver(half, delay):
    """A copy of the lane buffer of clock_spine (24 rvt fins) behind one lvt inverter, loaded as in
    the lane: both slicers of the half, the clock gates of the decision latch and demux (5 fins each
    side, as lane_clock_load) and 2 fF of wire. The buffer's input comes from a source rather than
    the spine's branch."""
    junction = (f"adej={24 * JUNCTION_AREA:.4g} asej={24 * JUNCTION_AREA:.4g} "
                f"pdej={24 * JUNCTION_PERIMETER:.4g} psej={24 * JUNCTION_PERIMETER:.4g}")
    return f"""Vck_{half} ck_{half}_source 0 pulse({{vdd}} 0 {ps(delay)} 12p 12p {ps(SOURCE_LOW)} {ps(PERIOD)})
Rck_{half} ck_{half}_source ck_{half} {{100*res_scale}}
Nck1p_{half} ck2_{half} ck_{half} vdd vdd pmos_lvt l=20n nfin=4 nf=2
Nck1n_{half} ck2_{half} ck_{half} 0 0 nmos_lvt l=20n nfin=3 nf=2
Nck2p_{half} phi_{half} ck2_{half} vdd vdd pmos_rvt l=20n nfin=24 {junction}
Nck2n_{half} phi_{half} ck2_{half} 0 0 nmos_rvt l=20n nfin=24 {junction}
Nclock_n_{half} 0 phi_{half} 0 0 nmos_slvt l=20n nfin=5
Nclock_p_{half} vdd phi_{half} vdd vdd pmos_slvt l=20n nfin=5
Cw_ck2_{half} ck2_{half} 0 {{0.15f*cap_scale*wire_scale}}
Cw_phi_{half} phi_{half} 0 {{2f*cap_scale*wire_scale}}
"""


def slicer_stage(key):
    """Slicer at trim 0 into its SR latch, whose q drives an input of dfe_select's size."""
    half = HALF_OF[key]
    return f"""Xslicer_{key} in ref_{key} phi_{half} 0 0 0 0 0 0 s{key}_p s{key}_n vdd 0 slicer
Xsr_{key} s{key}_p s{key}_n d{key} d{key}_b vdd 0 sr_latch
Nloadp_{key} load_{key} d{key} vdd vdd pmos_slvt l=20n nfin=3
Nloadn_{key} load_{key} d{key} 0 0 nmos_slvt l=20n nfin=3
Cw_s{key}_p s{key}_p 0 {{0.15f*cap_scale*wire_scale}}
Cw_s{key}_n s{key}_n 0 {{0.15f*cap_scale*wire_scale}}
Cw_d{key} d{key} 0 {{0.15f*cap_scale*wire_scale}}
"""


# SAMPLE SEQUENCE
# A slot is one sample of each half: the even sample, then the odd one 62.5 ps later. The
# conditioning slots leave every slicer's previous decision low or high before its test, and a
# test of the lower code of a half leaves the higher one low (and the reverse), because the two
# codes of a half lie 2 LSB apart.
SEQUENCE = (
    ("low", "low"),
    (("el", "up"), ("ol", "up")),
    (("eh", "up"), ("oh", "up")),
    ("high", "high"),
    (("eh", "down"), ("oh", "down")),
    (("el", "down"), ("ol", "down")),
)


def cluster_codes(first):
    return {key: first + place for key, place in PLACES.items()}


def trip_deck(prelude, vdd, codes, commands, low, high, options="", step=MAX_STEP):
    """Four slicers at their codes, one sample of each half per slot. commands holds the slicer
    input level that the pad is set for at each test (slicer, direction)."""
    code_nodes = {key: ["vdd" if bit else "0" for bit in bits(codes[key])] for key in SLICERS}
    levels = []
    for slot in SEQUENCE:
        for entry in slot:
            levels.append({"low": low, "high": high}.get(entry) if entry in ("low", "high") else commands[entry])
    # Sample n (even at n = 2k, odd at n = 2k + 1) is taken about 25 ps after its clock source
    # edge, and the pad moves on PAD_CHANGE after that edge.
    points = [(0.0, pad_source(vdd, levels[0]))]
    for n in range(1, len(levels)):
        when = SOURCE_START + (n - 1) * PERIOD / 2 + PAD_CHANGE
        points += [(when - PAD_EDGE / 2, pad_source(vdd, levels[n - 1])),
                   (when + PAD_EDGE / 2, pad_source(vdd, levels[n]))]
    # The last decision is read READ_AFTER after its phi edge, which trails the source edge by 25 ps at
    # tt and by more than 30 ps at ss_cold with the wire loads doubled, so the run ends half a period later.
    stop = SOURCE_START + (len(levels) - 1) * PERIOD / 2 + READ_AFTER + PERIOD / 2
    text = prelude + f"\n.options klu rshunt=1e9 {options}\n"
    text += "\n* SUPPLIES AND PAD SOURCE\nVdd vdd 0 {vdd}\nVhalf half 0 {vdd/2}\nVearly early 0 {0.8*vdd}\n"
    text += "Vpad pad_source 0 pwl(" + " ".join(f"{ps(t)} {v:.6f}" for t, v in points) + ")\n"
    text += front_end(code_nodes)
    text += "\n* SAMPLE CLOCKS\n" + clock_driver("even", SOURCE_START) + clock_driver("odd", SOURCE_START + PERIOD / 2)
    text += "\n* SLICERS AND LATCHES\n" + "".join(slicer_stage(key) for key in SLICERS)
    # The latches start in a defined state, because with both inputs low the operating point
    # otherwise settles them at mid supply after a long search.
    text += ".ic " + " ".join(f"v(d{key})=0 v(d{key}_b)={{vdd}}" for key in SLICERS) + "\n"
    text += f"\n.tran {ps(step)} {ps(stop)}\n.control\nrun\n"
    for key in SLICERS:
        text += f"meas tran ref_{key} find v(ref_{key}) at=1p\necho \"ref_level_{key} = $&ref_{key}\"\n"
    for index, slot in enumerate(SEQUENCE):
        for half, entry in zip(("even", "odd"), slot):
            if entry in ("low", "high"):
                continue
            key, direction = entry
            tag = f"{key}_{direction}"
            text += (f"meas tran start_{tag} when v(phi_{half})=v(early) fall={index + 1}\n"
                     f"meas tran at_{tag} when v(phi_{half})=v(half) fall={index + 1}\n"
                     f"meas tran in_{tag} find v(in) at=$&start_{tag}\n"
                     f"let read_{tag} = at_{tag} + {READ_AFTER:.4g}\n"
                     f"meas tran q_{tag} find v(d{key}) at=$&read_{tag}\n"
                     f"echo \"input_{tag} = $&in_{tag}\"\necho \"latch_{tag} = $&q_{tag}\"\n")
            for index_read, delay in enumerate(EARLY_READS):
                text += (f"let early_{tag} = at_{tag} + {delay:.4g}\n"
                         f"meas tran p_{tag}_{index_read} find v(s{key}_p) at=$&early_{tag}\n"
                         f"meas tran n_{tag}_{index_read} find v(s{key}_n) at=$&early_{tag}\n"
                         f"let diff = p_{tag}_{index_read} - n_{tag}_{index_read}\n"
                         f"echo \"early{index_read}_{tag} = $&diff\"\n")
    text += "echo end_of_run\n.endc\n.end\n"
    return text


TESTS = [(key, direction) for key in SLICERS for direction in ("up", "down")]


def trip_names():
    kinds = ["input", "latch"] + [f"early{index}" for index in range(len(EARLY_READS))]
    return [f"ref_level_{key}" for key in SLICERS] + [f"{kind}_{key}_{direction}" for key, direction in TESTS
                                                      for kind in kinds]


# RUNS
# A deck that stalls with "timestep too small" is repeated with Gear integration, then at a 1 ps
# step. With steps of up to 5 ps the trapezoidal rule stalled in about a third of the decks
# (trouble reported at the pad), and at 2 ps in a few decks at ff_cold.
ATTEMPTS = (("", 2e-12), ("method=gear", 2e-12), ("", 1e-12), ("method=gear", 1e-12))


class Runner:
    def __init__(self, workdir):
        self.workdir = workdir

    def run(self, name, build, marker):
        """Runs the deck that build(options, step) returns, and gives its log."""
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        for options, step in ATTEMPTS:
            deck.write_text(build(options, step))
            with open(log, "w") as out:
                code = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, stdout=out,
                                      stderr=subprocess.STDOUT).returncode
            content = log.read_text(errors="replace")
            if "timestep too small" not in content.lower():
                break
        trouble = [phrase for phrase in ("timestep too small", "simulation(s) aborted", "error:",
                                         "no such vector", "could not be simulated") if phrase in content.lower()]
        if code != 0 or trouble or not re.search(rf"^{marker}\s*$", content, re.M):
            tail = "\n".join(content.splitlines()[-15:])
            raise BenchError(f"{name} did not reach its end (exit {code}, {', '.join(trouble) or 'no marker'}):\n{tail}")
        return content


def bracket(samples):
    """The highest input that decided low and the lowest that decided high, or None for a side
    with no sample. Each sample is (input level, early output differences, decided high), with the
    differences in the order of EARLY_READS."""
    lows = [s for s in samples if not s[2]]
    highs = [s for s in samples if s[2]]
    return (max(lows, key=lambda s: s[0]) if lows else None,
            min(highs, key=lambda s: s[0]) if highs else None)


def crossing(low, high, margin=0.0):
    """Where the early output difference crosses zero on the line through two samples, read at the
    latest time at which neither has saturated, or halfway with both saturated. It is kept inside
    the span between them, less margin of it at either end."""
    weight = 0.5
    for early_low, early_high in reversed(list(zip(low[1], high[1]))):
        if max(abs(early_low), abs(early_high)) < SATURATION and early_high != early_low:
            weight = -early_low / (early_high - early_low)
            break
    return low[0] + (high[0] - low[0]) * max(margin, min(1 - margin, weight))


def next_target(samples, centre, slope=NOMINAL_SLOPE):
    """The input level to test next: regula falsi inside the span that the decisions bracket, or
    a step from one side toward the zero of the last early output difference."""
    if not samples:
        return centre
    low, high = bracket(samples)
    if low and high:
        return crossing(low, high, 0.1)
    last = samples[-1]
    step = None
    if len(samples) > 1 and samples[-2][0] != last[0]:
        # the latest read at which the last two samples give a slope
        for early_last, early_before in reversed(list(zip(last[1], samples[-2][1]))):
            measured = (early_last - early_before) / (last[0] - samples[-2][0])
            if max(abs(early_last), abs(early_before)) < SATURATION and measured > 0:
                step = -OVERSHOOT * early_last / measured
                break
    if step is None and abs(last[1][-1]) < SATURATION:
        step = -OVERSHOOT * last[1][-1] / slope
    if step is not None:
        step = max(-MAX_MOVE, min(MAX_MOVE, step))
    else:
        # Saturated samples on one side double the step each run.
        same = 0
        for sample in reversed(samples):
            if sample[2] != last[2] or abs(sample[1][-1]) < SATURATION:
                break
            same += 1
        step = min(MAX_MOVE, SATURATED_STEP * 2 ** (same - 1)) * (-1 if last[2] else 1)
    if abs(step) < MIN_MOVE or (step > 0) == last[2]:
        step = -MIN_MOVE if last[2] else MIN_MOVE
    return last[0] + step


def settled(samples):
    low, high = bracket(samples)
    return low is not None and high is not None and abs(high[0] - low[0]) <= SPAN


def search_cluster(runner, prelude, vdd, first, offset, lift, slope):
    """Trip points of the four slicers in both directions. The input level is what the slicer
    input shows just before its clock falls. Kickback lifts that level above what the pad alone
    sets, by an amount that depends on the decisions before it, so each test's pad command is
    corrected by the lift that its previous run showed. The first run of a cluster aims at the
    trip point less ref (offset), and uses the lift and the slope of the early difference that
    the cluster before left."""
    codes = cluster_codes(first)
    centres = {(key, direction): nominal_ref(vdd, codes[key]) + offset[(key, direction)] for key, direction in TESTS}
    lift = dict(lift)
    low = min(nominal_ref(vdd, code) for code in codes.values()) - CONDITION
    high = max(nominal_ref(vdd, code) for code in codes.values()) + CONDITION
    samples = {test: [] for test in TESTS}
    refs = None
    for iteration in range(MAX_ITERATIONS):
        if iteration >= MIN_ITERATIONS and all(settled(samples[test]) for test in TESTS):
            break
        commands = {test: next_target(samples[test], centres[test], slope[test]) - lift[test] for test in TESTS}
        name = f"trip_{first}_{iteration}"
        log = runner.run(name, lambda options, step: trip_deck(prelude, vdd, codes, commands, low, high, options, step),
                         "end_of_run")
        found = figures(log, trip_names(), name)
        refs = {key: found[f"ref_level_{key}"] for key in SLICERS}
        for test in TESTS:
            tag = "_".join(test)
            level = found[f"input_{tag}"]
            early = tuple(found[f"early{index}_{tag}"] for index in range(len(EARLY_READS)))
            samples[test].append((level, early, found[f"latch_{tag}"] > vdd / 2))
            lift[test] = level - commands[test]
    return codes, refs, samples, lift


def search_chain(runner, prelude, vdd, firsts):
    """Clusters one after another, each starting where the one before ended."""
    offset = {test: 0.0 for test in TESTS}
    lift = {test: 0.0 for test in TESTS}
    slope = {test: NOMINAL_SLOPE for test in TESTS}
    results = []
    for first in firsts:
        codes, refs, samples, lift = search_cluster(runner, prelude, vdd, first, offset, lift, slope)
        for test in TESTS:
            point, _ = trip_point(samples[test], f"code {codes[test[0]]} {test[1]}")
            offset[test] = point - nominal_ref(vdd, codes[test[0]])
            low, high = bracket(samples[test])
            if high[0] > low[0] and high[1][-1] > low[1][-1] and max(abs(low[1][-1]), abs(high[1][-1])) < SATURATION:
                slope[test] = (high[1][-1] - low[1][-1]) / (high[0] - low[0])
        results.append((codes, refs, samples))
    return results


# FIGURES
def trip_point(samples, what):
    """Trip point from (input level, early output difference, decided high) samples: between the
    highest input that decided low and the lowest that decided high, where the early difference
    crosses zero on the line through them. Returns the point and the span between the two, which
    is negative where the input read at the samples puts them in the wrong order."""
    low, high = bracket(samples)
    if not low or not high:
        raise BenchError(f"{what}: every decision was {'high' if high else 'low'}, trip point not bracketed")
    if low[0] - high[0] > DISORDER:
        raise BenchError(f"{what}: a decision high at {1000 * high[0]:.3f} mV lies below one low at "
                         f"{1000 * low[0]:.3f} mV")
    return crossing(low, high), high[0] - low[0]


def trip_table(results):
    """trip - ref in mV by code, the mean of the rising and falling trip points, with the search
    span of every trip point and the hysteresis (falling less rising) of every code, in mV."""
    trip_minus_ref, spans, hysteresis = {}, [], []
    for codes, refs, samples in results:
        for key in SLICERS:
            up, up_span = trip_point(samples[(key, "up")], f"code {codes[key]} rising")
            down, down_span = trip_point(samples[(key, "down")], f"code {codes[key]} falling")
            trip_minus_ref[codes[key]] = 1000 * ((up + down) / 2 - refs[key])
            spans += [1000 * up_span, 1000 * down_span]
            hysteresis.append(1000 * (down - up))
    return trip_minus_ref, spans, hysteresis


def reference_curve(trip_minus_ref):
    """trip - ref against code as the mean of each run of adjacent measured codes, placed at their
    mean code. The four slicers of a cluster differ by where their tests sit in the sample
    sequence (which neighbour decided what before), not by their code, so that difference is
    kept out of the steps and printed as the context spread instead."""
    groups, current = [], []
    for code in sorted(trip_minus_ref):
        if current and code != current[-1] + 1:
            groups.append(current)
            current = []
        current.append(code)
    if current:
        groups.append(current)
    curve = {sum(group) / len(group): sum(trip_minus_ref[c] for c in group) / len(group) for group in groups}
    context = max(max(trip_minus_ref[c] for c in group) - min(trip_minus_ref[c] for c in group) for group in groups)
    return curve, context


def interpolate(points, code):
    """Linear in code between the measured codes, held flat beyond the ends."""
    ordered = sorted(points.items())
    if code <= ordered[0][0]:
        return ordered[0][1]
    for (c0, v0), (c1, v1) in zip(ordered, ordered[1:]):
        if code <= c1:
            return v0 + (v1 - v0) * (code - c0) / (c1 - c0)
    return ordered[-1][1]


def threshold_figures(levels, trip_minus_ref):
    """Thresholds per code about vref_mid at rest for every setting of the other DACs, and the
    worst figures over those settings. levels in mV from sweep_levels, trip_minus_ref in mV by code.
    A slot holds the pad at a DC level down to 55 mV below ground, while in operation the line
    dips below ground only within a bit, so vref_mid read in the slot is only printed, as its
    largest move from rest."""
    if set(levels) != set(SETTINGS):
        raise BenchError("DAC sweep lacks a setting of the other DACs")
    curve, context = reference_curve(trip_minus_ref)
    if len(curve) < 2:
        raise BenchError("trip points at fewer than two references")
    thresholds = {}
    for setting, table in levels.items():
        if len(table["ref"]) != CODES or len(table["mid"]) != CODES:
            raise BenchError(f"DAC sweep {setting}: not {CODES} codes")
        if "rest" not in table:
            raise BenchError(f"DAC sweep {setting}: no vref_mid at rest")
        thresholds[setting] = [table["ref"][c] - table["rest"] + interpolate(curve, c)
                               for c in range(CODES)]
    steps = [(values[c + 1] - values[c], c + 1, setting) for setting, values in thresholds.items()
             for c in range(CODES - 1)]
    largest = max(steps, key=lambda s: s[0])
    smallest = min(steps, key=lambda s: s[0])
    cross = max(max(levels[s]["ref"][c] for s in SETTINGS) - min(levels[s]["ref"][c] for s in SETTINGS)
                for c in range(CODES))
    dac_steps = [levels[s]["ref"][c + 1] - levels[s]["ref"][c] for s in SETTINGS for c in range(CODES - 1)]
    spread = list(trip_minus_ref.values())
    moves = [levels[s]["mid"][c] - levels[s]["rest"] for s in SETTINGS for c in range(CODES)]
    return {
        "range_high_mv": min(max(values) for values in thresholds.values()),
        "range_low_mv": min(-min(values) for values in thresholds.values()),
        "step_max_mv": largest[0],
        "step_max_code": largest[1],
        "step_min_mv": smallest[0],
        "step_min_code": smallest[1],
        "cross_shift_mv": cross,
        "dac_step_min_mv": min(dac_steps),
        "dac_step_max_mv": max(dac_steps),
        "trip_ref_min_mv": min(spread),
        "trip_ref_max_mv": max(spread),
        "trip_ref_spread_mv": max(spread) - min(spread),
        "trip_ref_context_mv": context,
        "threshold_code64_mv": min(values[64] for values in thresholds.values()),
        "vref_mid_rest_mv": min(levels[s]["rest"] for s in SETTINGS),
        "vref_mid_move_mv": max(moves, key=abs),
    }, thresholds


def model_levels(levels):
    """DAC output per code in mV for the model, the mean over the settings of the other DACs."""
    return [sum(levels[s]["ref"][c] for s in SETTINGS) / len(SETTINGS) for c in range(CODES)]


# MAIN
def prelude(workdir, title):
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    return f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    workdir.mkdir(parents=True, exist_ok=True)
    top = prelude(workdir, f"babrx threshold bench at {corner}")
    runner = Runner(workdir)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = pool.submit(runner.run, "dac_sweep", lambda options, step: dac_sweep_deck(top, vdd), "sweep_done")
        search = pool.submit(search_chain, runner, top, vdd, CLUSTERS)
        try:
            levels = sweep_levels(sweep.result())
            results = search.result()
        except BenchError as error:
            print(f"threshold: {error}", file=sys.stderr)
            sys.exit(1)

    try:
        trip_minus_ref, spans, hysteresis = trip_table(results)
        found, thresholds = threshold_figures(levels, trip_minus_ref)
    except BenchError as error:
        print(f"threshold: {error}", file=sys.stderr)
        sys.exit(1)

    with open(workdir / "thresholds.txt", "w") as table:
        table.write("code " + " ".join(f"threshold_{setting}_mv" for setting in SETTINGS) + "\n")
        for code in range(CODES):
            table.write(f"{code} " + " ".join(f"{thresholds[s][code]:.4f}" for s in SETTINGS) + "\n")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_mv") else f"{name} = {int(value)}")
    print(f"search_span_max_mv = {max(spans):.4f}")
    print(f"search_span_min_mv = {min(spans):.4f}")
    print(f"hysteresis_max_mv = {max(hysteresis, key=abs):.4f}")
    print(f"vref_mid_code64_mv = {levels['complement']['mid'][64]:.4f}")
    for code, value in sorted(trip_minus_ref.items()):
        print(f"trip_ref_code{code}_mv = {value:.4f}")
    print(f"trip_codes = {len(trip_minus_ref)}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
