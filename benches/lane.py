#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12
SOURCE_OHM = 50.0
CLOCK_START = 100e-12
WORD = 8 * UI

LANE_CELLS = [
    "tx_mux", "tx_driver", "trace", "pad", "rx_input", "vref_ladder", "threshold_dac",
    "slicer", "sr_latch", "dfe_select", "decision_latch", "demux",
    "clock_receiver", "delay_line", "clock_spine", "lane_clock_load",
]
IDEAL_ELEMENTS = re.compile(r"^\s*[bBaAeEgGfFhHsSwW]\S*\s")


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# PATTERNS
def prbs(order, taps, count, seed=None):
    state = seed if seed is not None else (1 << order) - 1
    bits = []
    for _ in range(count):
        new = 0
        for tap in taps:
            new ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return bits


def prbs7(count):
    # x^7 + x^6 + 1, the same sequence that babrx-meas generates
    return prbs(7, (7, 6), count)


def pwl(name, node, levels, times, high, low=0.0, edge=EDGE):
    points = [(0.0, levels[0])]
    for t, (old, new) in zip(times, zip(levels, levels[1:])):
        if old != new:
            points.append((t - edge / 2, old))
            points.append((t + edge / 2, new))
    text = " ".join(f"{t * 1e12:.3f}p {(high if v else low):.4f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


# NETLIST
def subckt_blocks(text):
    blocks, current, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, lines = words[1], [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[current] = "\n".join(lines)
                current = None
    return blocks


def device_count(blocks, top_text):
    parsed = {}
    for name, text in blocks.items():
        devices, calls = 0, []
        joined = re.sub(r"\n\+", " ", text)
        for line in joined.splitlines()[1:]:
            words = line.split()
            if not words:
                continue
            kind = words[0][0].lower()
            if kind == "n":
                devices += 1
            elif kind == "x":
                target = [w for w in words[1:] if "=" not in w][-1]
                calls.append(target)
        parsed[name] = (devices, calls)

    def total(name):
        devices, calls = parsed[name]
        return devices + sum(total(call) for call in calls)

    count = 0
    for line in re.sub(r"\n\+", " ", top_text).splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            target = [w for w in words[1:] if "=" not in w][-1]
            if target in parsed:
                count += total(target)
    return count


def build_netlist(workdir, root):
    source = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = subckt_blocks(source)
    stand_ins = [c for c in os.environ.get("BABRX_STAND_INS", "").split(",") if c]
    if stand_ins and os.environ.get("CI"):
        fail("behavioural stand-ins are for development decks only")
    for cell in stand_ins:
        blocks.update(subckt_blocks((root / "dev" / "behavioural" / f"{cell}.sp").read_text()))
    missing = [c for c in LANE_CELLS if c not in blocks]
    if missing:
        fail("cells missing from the netlist: " + ", ".join(missing))
    for cell in LANE_CELLS:
        if cell in stand_ins:
            continue
        for line in blocks[cell].splitlines():
            if IDEAL_ELEMENTS.match(line):
                fail(f"behavioural or ideal element in {cell}: {line.strip()}")
    for level in ("rx_lane", "clock_path"):
        blocks.update(subckt_blocks((root / "circuits" / f"{level}.sp").read_text()))
    path = workdir / "lane_cells.sp"
    path.write_text("\n\n".join(blocks.values()) + "\n")
    return path, blocks, stand_ins


# SIMULATION
def run_spice(workdir, deck_name, text, marker):
    deck = workdir / deck_name
    deck.write_text(text)
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    aborted = any(phrase in content for phrase in ("simulation(s) aborted", "Timestep too small",
                                                    "could not be simulated", "no such vector"))
    if result.returncode != 0 or aborted or marker not in content:
        tail = "\n".join(content.splitlines()[-20:])
        fail(f"{deck_name} did not reach its end (exit {result.returncode}):\n{tail}")
    return content


def read_table(path, stop):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(r) != len(names) for r in rows):
        fail(f"{path} is empty or garbled")
    if rows[-1][0] < stop * 0.999:
        fail(f"{path} ends at {rows[-1][0]:.3e} s, before {stop:.3e} s")
    return {name: [r[i] for r in rows] for i, name in enumerate(names)}


def interpolate(times, values, t):
    lo, hi = 0, len(times) - 1
    if t <= times[0] or t >= times[-1]:
        fail(f"time {t:.3e} outside the simulated span")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    w = (t - times[lo]) / (times[hi] - times[lo])
    return values[lo] + w * (values[hi] - values[lo])


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def header(workdir):
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    return f".include {os.environ['SIGNOFF_HEADER']}\n.options klu rshunt=1e9\n"


def tie(value, width, high="vdd_lane"):
    return [high if value >> bit & 1 else "0" for bit in reversed(range(width))]


def lane_instance(codes, trims, pad="rx_pad", phi=("lane_clk0", "lane_clkb0")):
    nodes = [pad, "0", "0", "0", "0", "0", phi[0], phi[1], "clk_word"]
    for key in ("eh", "el", "oh", "ol"):
        nodes += tie(codes[key], 7)
    for key in ("eh", "el", "oh", "ol"):
        nodes += tie(trims[key], 6)
    nodes += ["qe3", "qe2", "qe1", "qe0", "qo3", "qo2", "qo1", "qo0", "vdd_lane", "0"]
    return "Xlane " + " ".join(nodes) + " rx_lane"


def clock_path_instance(code, skew):
    nodes = ["ck_pad_p", "ck_pad_n"] + tie(code, 7, "vdd_clk") + tie(skew, 4, "vdd_clk")
    nodes += [f"lane_clk{i}" for i in range(16)] + [f"lane_clkb{i}" for i in range(16)]
    nodes += ["clk_word", "clk_core", "vdd_clk", "0"]
    # The receiver is AC coupled, so with no clock yet it would rest at mid supply and the
    # operating point would fail; start it at a defined phase instead.
    start = ".ic v(xclock.rx_clk)=0 v(xclock.rx_clkb)={vdd}"
    return "Xclock " + " ".join(nodes) + " clock_path\n" + start


def data_path(suffix):
    """Data transmitter, victim trace with its aggressors' ends, and the pads, for one copy."""
    x = suffix
    r = f"{SOURCE_OHM}"
    return f"""
* FAR-END DATA TRANSMITTER{x.upper()}
Rd_even{x} d_even_src{x} d_even{x} {r}
Rd_odd{x} d_odd_src{x} d_odd{x} {r}
Xtx_mux{x} d_even{x} d_odd{x} tx_clk tx_clkb tx_out{x} vdd_txd 0 tx_mux
Xtx_data{x} tx_out{x} tx_pad{x} vdd_txd 0 tx_driver
Xtx_pad{x} tx_pad{x} 0 pad

* AGGRESSORS{x.upper()}
Ragg0{x} agg0_src{x} agg0_near{x} {r}
Ragg2{x} agg2_src{x} agg2_near{x} {r}

* DATA TRACE{x.upper()}
Xtrace{x} agg0_near{x} tx_pad{x} agg2_near{x} agg0_far{x} rx_pad{x} agg2_far{x} trace
Ragg0_far{x} agg0_far{x} 0 50
Ragg2_far{x} agg2_far{x} 0 50
Xrx_pad{x} rx_pad{x} 0 pad
"""


def far_end(vdd, data=True, clock=True):
    """Transmitter clock, victim and clock-pair traces, pads and terminations."""
    r = f"{SOURCE_OHM}"
    text = f"""
* FAR-END CLOCK SOURCE
Vtx_clk tx_clk_src 0 pulse(0 {vdd} {CLOCK_START - EDGE / 2} {EDGE} {EDGE} {UI - EDGE} {PERIOD})
Vtx_clkb tx_clkb_src 0 pulse({vdd} 0 {CLOCK_START - EDGE / 2} {EDGE} {EDGE} {UI - EDGE} {PERIOD})
Rtx_clk tx_clk_src tx_clk {r}
Rtx_clkb tx_clkb_src tx_clkb {r}
"""
    if data:
        text += data_path("")
    if clock:
        text += f"""
* FORWARDED CLOCK
Xtx_ck_p tx_clk ck_tx_p vdd_txc 0 tx_driver
Xtx_ck_n tx_clkb ck_tx_n vdd_txc 0 tx_driver
Xtx_ck_pad_p ck_tx_p 0 pad
Xtx_ck_pad_n ck_tx_n 0 pad
Xck_trace ck_tx_p ck_quiet_near ck_tx_n ck_pad_p ck_quiet_far ck_pad_n trace
Rck_quiet_near ck_quiet_near 0 50
Rck_quiet_far ck_quiet_far 0 50
Xck_pad_p ck_pad_p 0 pad
Xck_pad_n ck_pad_n 0 pad
"""
    return text


def supplies(vdd):
    return f"""
* SUPPLIES
Vtxd vdd_txd 0 {vdd}
Vtxc vdd_txc 0 {vdd}
Vlane vdd_lane 0 {vdd}
Vclk vdd_clk 0 {vdd}
"""


def replica_loads():
    return "\n".join(f"Xload{i} lane_clk{i} lane_clkb{i} vdd_lane 0 lane_clock_load" for i in range(1, 16))


# CALIBRATION
def calibrate_clock(workdir, top, vdd, codes):
    """Absolute delay from the far-end clock source to phi at lane 0, for a few delay codes (DR9)."""
    results = {}
    for code in codes:
        deck = f"""lane clock calibration code {code}
{top}
{far_end(vdd, data=False)}
{supplies(vdd)}
{clock_path_instance(code, 8)}
Xload0 lane_clk0 lane_clkb0 vdd_lane 0 lane_clock_load
{replica_loads()}
.tran 2p 1.8n
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_{code}.txt v(lane_clk0) v(lane_clkb0) v(tx_clk_src)
echo clock_calibration_done
.endc
.end
"""
        run_spice(workdir, f"clock_{code}.sp", deck, "clock_calibration_done")
        table = read_table(workdir / f"clock_{code}.txt", 1.8e-9)
        t = table["time"]
        # Only the phase matters to the code choice, so take the settled last edges modulo the period.
        source = crossings(t, table["v(tx_clk_src)"], vdd / 2, True)
        even = [x for x in crossings(t, table["v(lane_clk0)"], vdd / 2, False) if x > 1.1e-9]
        odd = [x for x in crossings(t, table["v(lane_clkb0)"], vdd / 2, False) if x > 1.1e-9]
        if not source or not even or not odd:
            fail(f"clock calibration at code {code} found no edges")
        results[code] = ((even[-1] - source[0]) % PERIOD, (odd[-1] - source[0]) % PERIOD)
    return results


def calibrate_data(workdir, top, vdd):
    """Pulse at the slicer input for an isolated bit, and the FEXT of one aggressor edge."""
    launch_cycle = 14
    pulse_launch = CLOCK_START + launch_cycle * PERIOD
    even = [1 if k == launch_cycle else 0 for k in range(60)]
    times = [CLOCK_START + k * PERIOD - UI for k in range(60)]
    aggressor_edge = pulse_launch
    stop = pulse_launch + 3.0e-9
    copies = ""
    for x in ("", "_quiet", "_aggressor"):
        copies += data_path(x)
        copies += f"Xinput{x} rx_pad{x} 0 vref_mid{x} in{x} vdd_lane 0 rx_input\n"
        copies += f"Xladder{x} vdd_lane 0 vref_mid{x} vref_hi{x} vref_ladder\n"
        for name in ("eh", "el", "oh", "ol"):
            copies += (f"Xslicer_{name}{x} in{x} vref_mid{x} vdd_lane 0 0 0 0 0 0 "
                       f"{name}_p{x} {name}_n{x} vdd_lane 0 slicer\n")
        copies += f"Vd_odd{x} d_odd_src{x} 0 0\nVagg2{x} agg2_src{x} 0 0\n"
    deck = f"""lane data calibration
{top}
{far_end(vdd, data=False, clock=False)}
{supplies(vdd)}
* The quiet copy starts up exactly as the driven one, so their difference holds no start-up tail.
* The slicers load the input net in their reset phase, as they do between decisions.
{copies}
{pwl("Vd_even", "d_even_src", even, times, vdd)}
Vd_even_quiet d_even_src_quiet 0 0
Vd_even_aggressor d_even_src_aggressor 0 0
Vagg0 agg0_src 0 0
Vagg0_quiet agg0_src_quiet 0 0
Vagg0_aggressor agg0_src_aggressor 0 pwl(0 0 {aggressor_edge - EDGE / 2} 0 {aggressor_edge + EDGE / 2} {vdd})
.tran 2p {stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata data_cal.txt v(in) v(in_quiet) v(in_aggressor) v(vref_mid) v(vref_hi)
echo data_calibration_done
.endc
.end
"""
    run_spice(workdir, "data_cal.sp", deck, "data_calibration_done")
    table = read_table(workdir / "data_cal.txt", stop)
    t = table["time"]
    v = [a - b for a, b in zip(table["v(in)"], table["v(in_quiet)"])]
    base = table["v(in_quiet)"][-1]
    pulse = lambda x: interpolate(t, v, x) if x > pulse_launch - 0.2e-9 else 0.0
    fext = [a - b for a, b in zip(table["v(in_aggressor)"], table["v(in_quiet)"])]
    fext_window = [(x, y) for x, y in zip(t, fext) if aggressor_edge < x < aggressor_edge + 1.0e-9]
    peak_time, peak = max(fext_window, key=lambda p: abs(p[1]))
    vref_hi = interpolate(t, table["v(vref_hi)"], pulse_launch)
    vref_mid = interpolate(t, table["v(vref_mid)"], pulse_launch)
    return {
        "pulse": pulse, "launch": pulse_launch, "base": base,
        "fext_delay": peak_time - aggressor_edge, "fext_peak": peak,
        "vref_hi": vref_hi, "vref_mid": vref_mid,
    }


def conditional_eyes(pulse, launch, delay, base):
    """Levels of a periodic PRBS7 at one sampling delay, split by the previous bit."""
    cursors = {k: pulse(launch + delay + k * UI) for k in range(-2, 36)}
    bits = prbs7(127)
    groups = {(b, p): [] for b in (0, 1) for p in (0, 1)}
    for n in range(127):
        level = base + sum(h * bits[(n - k) % 127] for k, h in cursors.items())
        groups[(bits[n], bits[(n - 1) % 127])].append(level)
    eyes = {}
    for previous in (0, 1):
        low, high = max(groups[(0, previous)]), min(groups[(1, previous)])
        eyes[previous] = (high - low, (high + low) / 2)
    return eyes, cursors


def choose_sampling(cal):
    best = None
    for step in range(0, 1200):
        delay = step * 0.5e-12
        eyes, cursors = conditional_eyes(cal["pulse"], cal["launch"], delay, cal["base"])
        height = min(eyes[0][0], eyes[1][0])
        if best is None or height > best[0]:
            best = (height, delay, eyes, cursors)
    return best


def circular(a, b, span):
    d = (a - b) % span
    return min(d, span - d)


# MAIN
def main():
    root = Path.cwd()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    meas = root / "build" / "bin" / "babrx-meas"
    if not meas.exists():
        fail("build/bin/babrx-meas is missing; run make meas")
    netlist, blocks, stand_ins = build_netlist(workdir, root)
    top = header(workdir) + f".include {netlist}\n"

    # DATA PATH AND CURSORS
    cal = calibrate_data(workdir, top, vdd)
    height, delay, eyes, cursors = choose_sampling(cal)
    step = cal["vref_hi"] / 128
    codes = {}
    for half in ("e", "o"):
        codes[half + "h"] = max(0, min(127, 64 + round((eyes[1][1] - cal["vref_mid"]) / step)))
        codes[half + "l"] = max(0, min(127, 64 + round((eyes[0][1] - cal["vref_mid"]) / step)))
    trims = {"eh": 0, "el": 0, "oh": 0, "ol": 0}

    # CLOCK PATH AND DELAY CODE
    probe_codes = [0, 64, 127]
    clock = calibrate_clock(workdir, top, vdd, probe_codes)
    aperture = float(os.environ.get("BABRX_APERTURE_PS", "0")) * 1e-12
    target = (delay - aperture) % UI
    candidates = []
    for code in range(128):
        for a, b in zip(probe_codes, probe_codes[1:]):
            if a <= code <= b:
                w = (code - a) / (b - a)
                unwrap = clock[b][0] - clock[a][0]
                if unwrap < -PERIOD / 2:
                    unwrap += PERIOD
                phase = clock[a][0] + w * unwrap
                candidates.append((circular(phase % UI, target, UI), code, phase))
                break
    _, delay_code, clock_phase = min(candidates)
    skew_code = 8

    # AGGRESSOR PHASE
    aggressor_phase = (delay - cal["fext_delay"]) % UI

    # LANE RUN
    # The run starts from the supplies, so the clock path and the demux pipeline need about 2 ns
    # before the first clean word at the slow corners.
    compare_from = 2.0e-9
    compared_words = 16
    stop = compare_from + compared_words * WORD + 0.35e-9
    serial_count = int(stop / UI) + 4
    bits = prbs7(serial_count)
    even, odd = bits[0::2], bits[1::2]
    cycles = len(even)
    even_times = [CLOCK_START + k * PERIOD - UI for k in range(cycles)]
    odd_times = [CLOCK_START + k * PERIOD for k in range(cycles)]
    agg0 = prbs(9, (9, 5), serial_count + 8)
    agg2 = prbs(11, (11, 9), serial_count + 8)
    agg_times = [CLOCK_START + aggressor_phase + (n + 1) * UI for n in range(serial_count + 8)]
    energy_from = compare_from
    energy_to = energy_from + compared_words * WORD

    references = ".ic " + " ".join(
        [f"v(xlane.vref_mid)={cal['vref_mid']:.5f}", f"v(xlane.vref_hi)={cal['vref_hi']:.5f}"]
        + [f"v(xlane.ref_{key})={cal['vref_hi'] * codes[key] / 128:.5f}" for key in codes])
    deck = f"""babrx lane at {os.environ.get('SIGNOFF_CORNER', 'tt')}
{top}
{far_end(vdd)}
{supplies(vdd)}
{pwl("Vd_even", "d_even_src", even, even_times, vdd)}
{pwl("Vd_odd", "d_odd_src", odd, odd_times, vdd)}
{pwl("Vagg0", "agg0_src", agg0, agg_times, vdd)}
{pwl("Vagg2", "agg2_src", agg2, agg_times, vdd)}
{lane_instance(codes, trims)}
{clock_path_instance(delay_code, skew_code)}
{replica_loads()}
* The latches of the demux and the MOS caps of the clock path leave no operating point at some
* corners, so the run starts from the supplies with the slow reference nets at their settled values.
{references}
.tran 2p {stop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane.txt v(clk_word) v(qe0) v(qo0) v(qe1) v(qo1) v(qe2) v(qo2) v(qe3) v(qo3) i(vtxd) i(vtxc) i(vlane) i(vclk) v(xlane.in) v(lane_clk0) v(lane_clkb0)
echo lane_done
.endc
.end
"""
    run_spice(workdir, "lane.sp", deck, "lane_done")

    # BITS AND ENERGY
    table = read_table(workdir / "lane.txt", stop)
    settle_words = len([x for x in crossings(table["time"], table["v(clk_word)"], vdd / 2, True)
                        if x < compare_from])
    # The half that samples first within a word depends on the word clock's phase, as it does for
    # the logic's aligner, so both orders are checked and the better one is reported with the other.
    results = []
    for first, second in (("e", "o"), ("o", "e")):
        columns = []
        for index in range(4):
            columns += ["--data", f"v(q{first}{index})", "--data", f"v(q{second}{index})"]
        check = subprocess.run(
            [str(meas), "bits", str(workdir / "lane.txt"), "--clock", "v(clk_word)",
             "--clock-threshold", f"{vdd / 2}", "--threshold", f"{vdd / 2}", *columns,
             "--skip-words", str(settle_words), "--min-bits", "127"],
            capture_output=True, text=True)
        if check.returncode != 0:
            fail("babrx-meas bits failed: " + check.stderr.strip())
        found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", check.stdout, re.M))
        results.append((int(found["errors"]), first, found))
    results.sort(key=lambda r: r[0])
    other_errors = results[1][0]
    _, first_half, figures = results[0]
    energy = subprocess.run(
        [str(meas), "energy", str(workdir / "lane.txt"), "--from", f"{energy_from}",
         "--to", f"{energy_to}",
         "--supply", f"txd:{vdd}:i(vtxd)", "--supply", f"txc:{vdd}:i(vtxc)",
         "--supply", f"lane:{vdd}:i(vlane)", "--supply", f"clk:{vdd}:i(vclk)"],
        capture_output=True, text=True)
    if energy.returncode != 0:
        fail("babrx-meas energy failed: " + energy.stderr.strip())
    power = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", energy.stdout, re.M))
    window_bits = (energy_to - energy_from) / UI
    per_bit = {k: float(power[f"{k}_pj"]) / window_bits for k in ("txd", "txc", "lane", "clk")}
    module = per_bit["txd"] + per_bit["lane"] + (per_bit["clk"] + per_bit["txc"]) / 16
    one_lane = sum(per_bit.values())

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lane_text = (workdir / "lane.sp").read_text()
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"bit_offset = {figures['offset']}")
    print(f"odd_half_first = {1 if first_half == 'o' else 0}")
    print(f"errors_other_order = {other_errors}")
    print("aggressors = 2")
    print("trained = 0")
    print(f"energy_pj_per_bit = {module:.4f}")
    print(f"energy_one_lane_pj_per_bit = {one_lane:.4f}")
    for key, value in per_bit.items():
        print(f"energy_{key}_pj_per_bit = {value:.4f}")
    print(f"devices = {device_count(blocks, lane_text)}")
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")
    print(f"delay_code = {delay_code}")
    print(f"skew_code = {skew_code}")
    for key in ("eh", "el", "oh", "ol"):
        print(f"threshold_code_{key} = {codes[key]}")
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    print(f"clock_phase_ps = {clock_phase * 1e12:.1f}")
    print(f"eye_estimate_mv = {height * 1e3:.1f}")
    print(f"main_cursor_mv = {cursors[0] * 1e3:.1f}")
    print(f"h1_mv = {cursors[1] * 1e3:.1f}")
    print(f"fext_peak_mv = {cal['fext_peak'] * 1e3:.2f}")
    print(f"stand_ins = {len(stand_ins)}")


if __name__ == "__main__":
    main()
