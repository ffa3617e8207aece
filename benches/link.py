#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import offset as offset_bench
import threshold

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 15e-12
SOURCE_OHM = 50.0
CLOCK_START = 100e-12  # model time 0, the 50 % point of the far-end clock's first rising edge
WORD = 8 * UI
PARALLEL = 3
SLICERS = ("eh", "el", "oh", "ol")

# RESPONSES
STEP = 1.25e-12
EDGE_BIT = 8  # first one of the even copy's run; the odd copy's run starts at bit 9
# The drive node of the transmitter settles over about 10 ns after an edge, so both the run before
# the fall and the record after it must be that long. With 24 ones and 1.5 ns every rise and fall
# pair of the model carried the unsettled tail of a 24-bit pulse, 2.3 to 2.5 mV over PRBS7.
RUN_BITS = 160  # ones in each run
EDGE_START = -UI
EDGE_SPAN = 12.0e-9  # the channel's own tail is within 0.1 % of the step after 12 ns, 0.6 % after 6 ns
TX_CLOCK_STOP = (EDGE_BIT + RUN_BITS + 4) * UI  # model time after which the transmitter deck holds its clock
TX_SPAN = 10.0e-9  # transmitter record after the falls
TX_SETTLED_PCT = 0.02  # largest miss of the rise at the split and of the fall at the end, against the static step
# Largest miss of the held edge records against the static levels. A decision takes about half of it
# on average, which keeps it within half of the 1 mV of the rows on the model's input.
EDGE_TAIL_MV = 1.0
FEXT_START = 0.0
FEXT_SPAN = 2.0e-9
AC_SWEEP = "dec 400 1meg 80g"  # fine enough below 50 MHz for the skin tail, and above for the phase

# CLOCK CODES
DELAY_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
CHECK_CODE = 85
SKEW_CODES = (0, 15)
SKEW_DELAY_CODE = 64
CODE_SLOT = 6 * PERIOD
CODE_SETTLE = 0.56e-9  # code change to the first clean line output edge, with 0.2 ns to spare at ss
RECEIVER_OFFSET = 0.012
TRIM_CODES = offset_bench.TRIM_CODES

BACK_END = ("sr_latch", "dfe_select", "decision_latch", "demux")
IDEAL_ELEMENTS = re.compile(r"^\s*[bBaAeEgGfFhHsSwW]\S*\s")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def fail(message):
    print(f"link: {message}", file=sys.stderr)
    sys.exit(1)


def number(value, what):
    try:
        result = float(value)
    except ValueError:
        fail(f"{what}: '{value}' is not a number")
    if result != result or result in (float("inf"), float("-inf")):
        fail(f"{what}: '{value}' is not a finite number")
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
            fail(f"{source}: figure {name} found {len(values)} times")
        result[name] = number(values[0], f"{source}: {name}")
    return result


def ps(seconds):
    return f"{seconds * 1e12:.4f}p"


# NETLIST
def element_lines(text):
    """Element lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_blocks(text):
    blocks, current = {}, None
    for line in element_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = [line]
            name = words[1]
        elif current is not None:
            current.append(line)
            if words[0].lower() == ".ends":
                blocks[name] = current
                current = None
    return blocks


def instance_target(words):
    return [w for w in words[1:] if "=" not in w][-1]


def element_nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        return [w for w in words[1:] if "=" not in w][:-1]
    if kind == "n":
        return words[1:5]
    if kind in "rclvi":
        return words[1:3]
    return []


def subckt_ports(block):
    return [w for w in block[0].split()[2:] if "=" not in w]


def device_total(blocks, name, cache):
    if name not in cache:
        count = 0
        for line in blocks[name][1:-1]:
            words = line.split()
            if words[0][0].lower() == "n":
                count += 1
            elif words[0][0].lower() == "x":
                count += device_total(blocks, instance_target(words), cache)
        cache[name] = count
    return cache[name]


def deck_devices(blocks, deck_text):
    cache, count = {}, 0
    for line in element_lines(deck_text):
        words = line.split()
        if words[0][0].lower() == "n":
            count += 1
        elif words[0][0].lower() == "x" and instance_target(words) in blocks:
            count += device_total(blocks, instance_target(words), cache)
    return count


def reduced_block(lane, name, dropped):
    """rx_lane without the named cells, and without the wire loads that they leave hanging."""
    kept = [line for line in lane[1:-1]
            if not (line[0].lower() == "x" and instance_target(line.split()) in dropped)]
    while True:
        uses = {}
        for line in kept:
            for node in element_nodes(line.split()):
                uses[node] = uses.get(node, 0) + 1
        dangling = [line for line in kept if line[0].lower() in "rc"
                    and any(uses[node] == 1 and node not in ("vss", "0") for node in element_nodes(line.split()))]
        if not dangling:
            break
        kept = [line for line in kept if line not in dangling]
    ports = [p for p in subckt_ports(lane) if p in uses]
    return [f".subckt {name} " + " ".join(ports)] + kept + [f".ends {name}"]


def build_netlist(workdir, root):
    blocks = subckt_blocks(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for level in ("rx_lane", "clock_path"):
        blocks.update(subckt_blocks((root / "circuits" / f"{level}.sp").read_text()))
    for cell, block in blocks.items():
        for line in block:
            if IDEAL_ELEMENTS.match(line):
                fail(f"behavioural or ideal element in {cell}: {line}")
    # The channel deck loads the input with the four slicers evaluating. The transmitter deck and the
    # operating points, which see no current into the slicers' gates, leave out slicers and DACs.
    blocks["rx_front"] = reduced_block(blocks["rx_lane"], "rx_front", BACK_END)
    blocks["rx_input_dc"] = reduced_block(blocks["rx_lane"], "rx_input_dc", BACK_END + ("slicer", "threshold_dac"))
    blocks["rx_references"] = reduced_block(blocks["rx_lane"], "rx_references", BACK_END + ("slicer",))
    for name in ("rx_lane", "clock_path"):
        for line in blocks[name]:
            words = line.split()
            if words[0][0].lower() == "x" and instance_target(words) not in blocks:
                fail(f"cell {instance_target(words)} of {name} is missing from the netlist")
    for cell in ("tx_mux", "tx_driver", "trace", "pad", "lane_clock_load"):
        if cell not in blocks:
            fail(f"cell {cell} is missing from the netlist")
    path = workdir / "link_cells.sp"
    path.write_text("\n\n".join("\n".join(block) for block in blocks.values()) + "\n")
    return path, blocks


def instance(name, blocks, cell, nodes):
    ports = subckt_ports(blocks[cell])
    missing = [p for p in ports if p not in nodes]
    if missing:
        fail(f"no node for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


# DECK PARTS
def header(workdir, title):
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {workdir / 'link_cells.sp'}\n"
            ".options klu rshunt=1e9 gminsteps=0\n")


def code_nodes(prefix, value, width, high):
    return {f"{prefix}{bit}": (high if value >> bit & 1 else "0") for bit in range(width)}


def lane_nodes(codes, trims, pad, phi, cal="0", supply="vdd_lane"):
    """Port map of rx_lane and the blocks made from it, codes and trims tied to the supply or ground."""
    nodes = {"pad": pad, "cal": cal, "force_even": "0", "value_even": "0", "force_odd": "0",
             "value_odd": "0", "phi_even": phi[0], "phi_odd": phi[1], "clk_word": "clk_word",
             "vdd": supply, "vss": "0"}
    for key in SLICERS:
        nodes.update(code_nodes("c" + key, codes[key], 7, supply))
        nodes.update(code_nodes("t" + key, trims[key], 6, supply))
    nodes.update({f"q{half}{index}": f"q{half}{index}" for half in "eo" for index in range(4)})
    return nodes


def supplies():
    return """
* SUPPLIES
Vtxd vdd_txd 0 {vdd}
Vtxc vdd_txc 0 {vdd}
Vlane vdd_lane 0 {vdd}
Vclk vdd_clk 0 {vdd}
"""


def pwl(name, node, changes, high, start=0):
    """Levels 0 and 1 that change at the given times, with 15 ps edges centred on them."""
    points, level = [(0.0, start)], start
    for when, new in changes:
        if new != level:
            points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
            level = new
    return f"{name} {node} 0 pwl(" + " ".join(f"{ps(t)} {high * v:.5g}" for t, v in points) + ")"


def clock_source(suffix, vdd, stop):
    """Far-end clock pair behind 50 ohm, from mid supply, held after a stop time."""
    r = SOURCE_OHM
    # The pair starts at mid supply, where the mux's output follows its data, and settles to
    # 0 and vdd one UI before the first rising edge.
    edges = [(CLOCK_START + k * UI, 1 - k % 2) for k in range(-1, int(round(stop / UI)) + 1)]
    return (pwl(f"Vtx_clk{suffix}", f"tx_clk_src{suffix}", edges, vdd, 0.5) + "\n"
            + pwl(f"Vtx_clkb{suffix}", f"tx_clkb_src{suffix}", [(t, 1 - v) for t, v in edges], vdd, 0.5) + "\n"
            f"Rtx_clk{suffix} tx_clk_src{suffix} tx_clk{suffix} {r}\n"
            f"Rtx_clkb{suffix} tx_clkb_src{suffix} tx_clkb{suffix} {r}\n")


def data_path(suffix):
    """Data transmitter, the trace with its aggressors' ends, and the pads."""
    x, r = suffix, SOURCE_OHM
    return f"""
* FAR-END DATA TRANSMITTER{x.upper()}
Rd_even{x} d_even_src{x} d_even{x} {r}
Rd_odd{x} d_odd_src{x} d_odd{x} {r}
Xtx_mux{x} d_even{x} d_odd{x} tx_clk{x} tx_clkb{x} tx_out{x} vdd_txd 0 tx_mux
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


def clock_drivers(suffix, load_line):
    """The forwarded clock's two drivers on a copy's far-end clock, so its edges see the lane's load."""
    x = suffix
    text = f"""Xtx_ck_p{x} tx_clk{x} ck_tx_p{x} vdd_txc 0 tx_driver
Xtx_ck_n{x} tx_clkb{x} ck_tx_n{x} vdd_txc 0 tx_driver
Xtx_ck_pad_p{x} ck_tx_p{x} 0 pad
Xtx_ck_pad_n{x} ck_tx_n{x} 0 pad
"""
    if load_line:
        text += f"Rck_line_p{x} ck_tx_p{x} 0 50\nRck_line_n{x} ck_tx_n{x} 0 50\n"
    return text


def forwarded_clock():
    return """
* FORWARDED CLOCK
Xck_trace ck_tx_p ck_quiet_near ck_tx_n ck_pad_p ck_quiet_far ck_pad_n trace
Rck_quiet_near ck_quiet_near 0 50
Rck_quiet_far ck_quiet_far 0 50
Xck_pad_p ck_pad_p 0 pad
Xck_pad_n ck_pad_n 0 pad
"""


def clock_path_instance(code, skew):
    high = "vdd_clk"
    nodes = ["ck_pad_p", "ck_pad_n"]
    nodes += [high if code >> bit & 1 else "0" for bit in reversed(range(7))]
    nodes += [high if skew >> bit & 1 else "0" for bit in reversed(range(4))]
    nodes += [f"lane_clk{i}" for i in range(16)] + [f"lane_clkb{i}" for i in range(16)]
    nodes += ["clk_word", "clk_core", "vdd_clk", "0"]
    # The receiver is AC coupled, so with no clock yet it would rest at mid supply and the
    # operating point would fail. It starts at a defined phase instead.
    start = ".ic v(xclock.rx_clk)=0 v(xclock.rx_clkb)={vdd}"
    return "Xclock " + " ".join(nodes) + " clock_path\n" + start


def replica_loads(first):
    return "\n".join(f"Xload{i} lane_clk{i} lane_clkb{i} vdd_lane 0 lane_clock_load" for i in range(first, 16))


def tied_codes():
    return {key: 64 for key in SLICERS}, {key: 0 for key in SLICERS}


# RUNS
class Runner:
    """ngspice decks and scripts, at most PARALLEL at once, with the CPU time of each part."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.cpu = {}

    def deck(self, name, text, marker, part):
        (self.workdir / f"{name}.sp").write_text(text)
        return {"name": name, "argv": ["ngspice", "-b", f"{name}.sp"], "cwd": self.workdir,
                "log": self.workdir / f"{name}.log", "marker": marker, "part": part, "env": None}

    def script(self, name, argv, cwd, env, part):
        return {"name": name, "argv": argv, "cwd": cwd, "log": self.workdir / f"{name}.log",
                "marker": None, "part": part, "env": env}

    def run(self, jobs):
        """Runs the jobs in their order, at most PARALLEL at once. A job with needs starts once the
        jobs that it names have ended, after its prepare call has read their logs."""
        pending, running, ended = list(jobs), {}, {}
        while pending or running:
            while len(running) < PARALLEL:
                ready = [job for job in pending if all(name in ended for name in job.get("needs", ()))]
                if not ready:
                    break
                job = ready[0]
                pending.remove(job)
                if job.get("prepare"):
                    job["prepare"](job, ended)
                out = open(job["log"], "w")
                process = subprocess.Popen(job["argv"], cwd=job["cwd"], stdout=out,
                                           stderr=subprocess.STDOUT, env=job["env"])
                running[process.pid] = (job, process, out)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            job, process, out = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            out.close()
            self.cpu[job["part"]] = self.cpu.get(job["part"], 0.0) + usage.ru_utime + usage.ru_stime
            self.check(job, process.returncode)
            ended[job["name"]] = job["log"].read_text(errors="replace")
            if not running and pending and not any(all(name in ended for name in waiting.get("needs", ()))
                                                   for waiting in pending):
                fail(f"{pending[0]['name']} needs a job that is not in the list")
        return ended

    def check(self, job, code):
        content = job["log"].read_text(errors="replace")
        aborted = any(phrase in content.lower() for phrase in (
            "simulation(s) aborted", "timestep too small", "could not be simulated", "no such vector",
            "error:"))
        ended = job["marker"] is None or re.search(rf"^{job['marker']}\s*$", content, re.M)
        if code != 0 or (job["marker"] is not None and aborted) or not ended:
            tail = "\n".join(content.splitlines()[-20:])
            fail(f"{job['name']} did not reach its end (exit {code}):\n{tail}")

    def tool(self, argv, part):
        argv = [str(a) for a in argv]
        start = os.times()
        result = subprocess.run(argv, capture_output=True, text=True)
        end = os.times()
        self.cpu[part] = self.cpu.get(part, 0.0) + (end.children_user - start.children_user
                                                    + end.children_system - start.children_system)
        if result.returncode != 0:
            fail(f"{Path(argv[0]).name} {argv[1]} failed: {result.stderr.strip()}")
        return result.stdout


class Meas:
    def __init__(self, runner, path):
        self.runner = runner
        self.path = str(path)

    def __call__(self, part, *args):
        return self.runner.tool([self.path, *[str(a) for a in args]], part)

    def figures(self, part, names, *args):
        return figures(self(part, *args), names, f"babrx-meas {args[0]}")

    def vector(self, part, label, *args):
        return vector_line(self(part, "resample", *args, "--label", label), label, "babrx-meas resample")


def vector_line(text, label, source, count_label=None):
    """The values of a LABEL = v0 v1 ... line, as many as LABEL_count (or count_label) says."""
    count_label = count_label or f"{label}_count"
    count = figures(text, [count_label], source)[count_label]
    line = re.search(rf"^{label} = (.*)$", text, re.M)
    values = [number(v, label) for v in line.group(1).split()] if line else []
    if len(values) != int(count) or not values:
        fail(f"{source} gave {len(values)} values of {label}, not {int(count)}")
    return values


# DATA PATH
def front_instance(blocks, name, pad, cal="0", cell="rx_front", phi=("vdd_lane", "vdd_lane")):
    codes, trims = tied_codes()
    return instance(name, blocks, cell, lane_nodes(codes, trims, pad, phi, cal))


def held_clock(copy):
    """The mux clock pair held at mid supply. With a clock at either rail the latch that the mux
    passes is opaque and the operating point picks its state at random, while at mid supply both
    latches follow their data, so equal data give a defined output."""
    return f"Vtx_clk{copy} tx_clk{copy} 0 {{vdd/2}}\nVtx_clkb{copy} tx_clkb{copy} 0 {{vdd/2}}\n"


def static_deck(top, blocks, vdd):
    """Operating points: a long run of zeros, of ones, and calibration mode."""
    text = top + supplies()
    for copy, level, cal in (("_zeros", 0, "0"), ("_ones", 1, "0"), ("_cal", 0, "vdd_lane")):
        text += data_path(copy) + held_clock(copy)
        text += (f"Vd_even{copy} d_even_src{copy} 0 {vdd * level}\nVd_odd{copy} d_odd_src{copy} 0 {vdd * level}\n"
                 f"Vagg0{copy} agg0_src{copy} 0 0\nVagg2{copy} agg2_src{copy} 0 0\n")
        text += front_instance(blocks, f"Xfront{copy}", f"rx_pad{copy}", cal, "rx_input_dc") + "\n"
    text += """
.control
op
let base_mv = 1000*v(xfront_zeros.in)
let high_mv = 1000*v(xfront_ones.in)
let cal_level_mv = 1000*v(xfront_cal.in)
let vref_mid_mv = 1000*v(xfront_zeros.vref_mid)
let vref_hi_mv = 1000*v(xfront_zeros.vref_hi)
let tx_zeros = v(tx_pad_zeros)/v(vdd_txd)
let tx_ones = v(tx_pad_ones)/v(vdd_txd)
let drive_step_mv = 1000*(v(xtx_data_ones.drive) - v(xtx_data_zeros.drive))
echo "base_mv = $&base_mv"
echo "high_mv = $&high_mv"
echo "cal_level_mv = $&cal_level_mv"
echo "vref_mid_mv = $&vref_mid_mv"
echo "vref_hi_mv = $&vref_hi_mv"
echo "tx_zeros = $&tx_zeros"
echo "tx_ones = $&tx_ones"
echo "drive_step_mv = $&drive_step_mv"
echo static_done
.endc
.end
"""
    return text


def transmitter_deck(top, blocks, vdd):
    """Output stage of the transmitter for a run of ones that starts and ends on an even bit, and for
    one that starts and ends on an odd bit, against a quiet copy that started up exactly as they did.
    The far end is the receiver input without the slicers, whose gates barely change what the line
    reflects."""
    text = top + supplies()
    rise_at = CLOCK_START + EDGE_BIT * UI
    fall_at = rise_at + RUN_BITS * UI
    stop = fall_at + TX_SPAN
    for copy, first in (("_quiet", None), ("_even", EDGE_BIT), ("_odd", EDGE_BIT + 1)):
        text += clock_source(copy, vdd, TX_CLOCK_STOP) + clock_drivers(copy, True) + data_path(copy)
        for half, parity in (("even", 0), ("odd", 1)):
            if first is not None:
                # bit n's source changes at (n - 1) UI and holds for two UI
                start = first if first % 2 == parity else first + 1
                end = first + RUN_BITS - 1 if (first + RUN_BITS - 1) % 2 == parity else first + RUN_BITS - 2
                changes = [(CLOCK_START + (start - 1) * UI, 1), (CLOCK_START + (end + 1) * UI, 0)]
                text += pwl(f"Vd_{half}{copy}", f"d_{half}_src{copy}", changes, vdd) + "\n"
            else:
                text += f"Vd_{half}{copy} d_{half}_src{copy} 0 0\n"
        text += f"Vagg0{copy} agg0_src{copy} 0 0\nVagg2{copy} agg2_src{copy} 0 0\n"
        text += front_instance(blocks, f"Xfront{copy}", f"rx_pad{copy}", cell="rx_input_dc") + "\n"
        # The run starts from the supplies with the mux latches holding the zero that every copy
        # starts from. With the operating point, source stepping met a singular matrix in the even
        # latch's keeper at ss_cold with 0.735 V.
        mux = f"xtx_mux{copy}"
        text += (f".ic v({mux}.even_b)={{vdd}} v({mux}.even_q)=0 "
                 f"v({mux}.odd_b)={{vdd}} v({mux}.odd_q)=0\n")
    text += f"""
.tran 0.5p {ps(stop)} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata transmitter.txt v(xtx_data_quiet.drive) v(xtx_data_even.drive) v(xtx_data_odd.drive)
echo transmitter_done
.endc
.end
"""
    return text, rise_at, fall_at, stop


def channel_deck(top, blocks):
    """Transfer from the transmitter's output stage and from each aggressor source to the slicer input,
    with the transmitter holding a zero and all four slicers evaluating."""
    text = top + supplies() + data_path("") + held_clock("")
    text += "Vd_even d_even_src 0 0\nVd_odd d_odd_src 0 0\n"
    text += "Vagg0 agg0_src 0 dc 0 ac 0\nVagg2 agg2_src 0 dc 0 ac 0\n"
    # A current into the drain node of the output stage leaves v(in) / v(drive) the transfer that
    # its voltage sees. That node is used rather than the pad because the line's slow tail, which
    # the transmitter deck cuts off, shows there through 8 ohm rather than 58.
    text += "Iinject 0 xtx_data.drive dc 0 ac 1\n"
    # Both phases low: each half evaluates for 75 to 84 ps of its 125 ps period, so at the other
    # half's sampling instant its input pair is on as well. Above the shelf's zero the slicer input
    # is a charge divider of the bypass capacitor and the gates as they are at that instant, and a
    # clocked transient matched this load, not the reset one (doc/lane.md, Block simulations).
    text += front_instance(blocks, "Xfront", "rx_pad", phi=("0", "0")) + "\n"
    sweep = f"ac {AC_SWEEP}"
    text += f"""
.control
set wr_singlescale
set wr_vecnames
{sweep}
wrdata channel_victim.txt v(xfront.in) v(xtx_data.drive)
alter @iinject[acmag] = 0
alter @vagg0[acmag] = 1
{sweep}
wrdata channel_aggressor0.txt v(xfront.in) v(agg0_src)
alter @vagg0[acmag] = 0
alter @vagg2[acmag] = 1
{sweep}
wrdata channel_aggressor2.txt v(xfront.in) v(agg2_src)
echo channel_done
.endc
.end
"""
    return text


# THRESHOLD DAC
# The output of every code comes from the threshold testbench's own DAC sweep, run here on this
# bench's cells. This deck gives the settling of a full-scale code step.
def dac_deck(top, blocks, vdd):
    """Ladder and DAC eh, stepped from code 0 to 127. The slicers' reference gates, a fraction of a
    femtofarad beside the 200 fF decoupling, are left out."""
    step_at, stop = 2e-9, 62e-9
    codes, trims = tied_codes()
    nodes = lane_nodes(codes, trims, "rx_pad", ("vdd_lane", "vdd_lane"))
    text = top + supplies() + "Xrx_pad rx_pad 0 pad\n"
    for bit in range(7):
        nodes[f"ceh{bit}"] = "code_step"
    text += f"Vcode code_step 0 pwl(0 0 {ps(step_at - 10e-12)} 0 {ps(step_at + 10e-12)} {vdd})\n"
    text += instance("Xfront", blocks, "rx_references", nodes) + "\n"
    text += f"""
.tran 20p {ps(stop)} 0 200p
.control
run
meas tran before find v(xfront.ref_eh) at={ps(step_at - 0.1e-9)}
meas tran after find v(xfront.ref_eh) at={ps(stop)}
let one_tau = before + 0.6321206*(after - before)
let two_tau = before + 0.8646647*(after - before)
meas tran cross_one when v(xfront.ref_eh)=$&one_tau rise=1 from={ps(step_at)}
meas tran cross_two when v(xfront.ref_eh)=$&two_tau rise=1 from={ps(step_at)}
let dac_tau_ns = 1e9*(cross_one - {step_at})
let dac_tau_two_ns = 0.5e9*(cross_two - {step_at})
echo "dac_tau_ns = $&dac_tau_ns"
echo "dac_tau_two_ns = $&dac_tau_two_ns"
echo dac_done
.endc
.end
"""
    return text


# CLOCK
def clock_deck(top, vdd):
    """Far-end clock to lane 0's slicer pins at delay code 0, skew code 8, and the 15 other lanes, then
    again with a threshold shift on the inp device of the clock receiver's pair."""
    stop = CLOCK_START + 14 * PERIOD
    # The far-end clock starts at mid supply, so the receiver's coupling caps start balanced. From the
    # rails they still moved the edges by 0.2 ps a period at the end of the run at ss_hot. With the
    # pair balanced the operating point fails at ff_hot, so the run starts from the supplies (uic)
    # with the receiver's outputs at opposite rails, as the lane does.
    text = top + supplies() + clock_source("", vdd, stop)
    text += """
* DATA MUX ON THE FAR-END CLOCK, AS IN THE LANE
Vd_even d_even 0 0
Vd_odd d_odd 0 0
Xtx_mux d_even d_odd tx_clk tx_clkb tx_out vdd_txd 0 tx_mux
Xtx_data tx_out tx_pad vdd_txd 0 tx_driver
Xtx_pad tx_pad 0 pad
Rtx_line tx_pad 0 50
"""
    text += "\n* FORWARDED CLOCK DRIVERS\n" + clock_drivers("", False) + forwarded_clock()
    text += clock_path_instance(0, 8) + "\n" + replica_loads(0) + "\n"
    columns = " ".join(f"v(lane_clk{i}) v(lane_clkb{i})" for i in range(16))
    text += f"""
.tran 1p {ps(stop)} 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata clock.txt {columns}
alter @n.xclock.xreceiver.npp[delvtrand]={RECEIVER_OFFSET}
run
wrdata clock_offset.txt v(lane_clk0) v(lane_clkb0)
echo clock_done
.endc
.end
"""
    return text, stop


def code_slots():
    slots = [(code, 8) for code in DELAY_CODES + (CHECK_CODE,)]
    slots += [(SKEW_DELAY_CODE, skew) for skew in SKEW_CODES]
    return slots


def line_deck(top, vdd):
    """Delay line alone behind a receiver, stepping through the code slots."""
    slots = code_slots()
    first = CLOCK_START + 6 * PERIOD + 40e-12
    stop = first + len(slots) * CODE_SLOT + 20e-12
    text = top + supplies()
    text += """
* RECEIVER
Vsine_p sine_p 0 sin(0.3 0.12 8g)
Vsine_n sine_n 0 sin(0.3 -0.12 8g)
Rsine_p sine_p in_p 50
Rsine_n sine_n in_n 50
Xreceiver in_p in_n rx_clk rx_clkb vdd_clk 0 clock_receiver
.ic v(rx_clk)=0 v(rx_clkb)={vdd}
"""
    text += "\n* CODE SLOTS\n"
    for bit in range(7):
        changes = [(first + k * CODE_SLOT, code >> bit & 1) for k, (code, _) in enumerate(slots)]
        text += pwl(f"Vcode{bit}", f"code{bit}", changes, vdd, slots[0][0] >> bit & 1) + "\n"
    for bit in range(4):
        changes = [(first + k * CODE_SLOT, skew >> bit & 1) for k, (_, skew) in enumerate(slots)]
        text += pwl(f"Vskew{bit}", f"skew{bit}", changes, vdd, slots[0][1] >> bit & 1) + "\n"
    codes = " ".join(f"code{b}" for b in reversed(range(7)))
    skews = " ".join(f"skew{b}" for b in reversed(range(4)))
    text += f"""
* DELAY LINE INTO THE SPINE'S INPUT GATES
Xline rx_clk rx_clkb {codes} {skews} line_clk line_clkb vdd_clk 0 delay_line
Nload_clk_p load_clk line_clk vdd_clk vdd_clk pmos_rvt l=20n nfin=9 nf=2
Nload_clk_n load_clk line_clk 0 0 nmos_rvt l=20n nfin=9 nf=2
Nload_clkb_p load_clkb line_clkb vdd_clk vdd_clk pmos_rvt l=20n nfin=9 nf=2
Nload_clkb_n load_clkb line_clkb 0 0 nmos_rvt l=20n nfin=9 nf=2

.tran 1p {ps(stop)} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata line.txt v(line_clk) v(line_clkb)
echo line_done
.endc
.end
"""
    windows = [(f"slot{k}", first + k * CODE_SLOT + CODE_SETTLE, first + (k + 1) * CODE_SLOT)
               for k in range(len(slots))]
    return text, slots, windows


def wrapped(value, low):
    """value modulo PERIOD, into [low, low + PERIOD)"""
    return (value - low) % PERIOD + low


def settled_window(clock_stop):
    """The clock run's last three periods, where its edges have settled."""
    return [("settled", clock_stop - 3 * PERIOD - 5e-12, clock_stop - 1e-12)]


def edge_phases(meas, workdir, vdd, column, edge, path, spans, origin):
    """Phase of a column's edges modulo the period in each window, and the largest spread."""
    args = ["edges", workdir / path, "--column", column, "--threshold", vdd / 2, "--edge", edge,
            "--period", PERIOD, "--origin", origin]
    for label, start, end in spans:
        args += ["--window", f"{label}:{start}:{end}"]
    names = [f"{label}_{kind}" for label, _, _ in spans for kind in ("phase", "spread")]
    found = meas.figures("clock", names, *args)
    spread = max(found[f"{label}_spread"] for label, _, _ in spans)
    return [found[f"{label}_phase"] for label, _, _ in spans], spread


def clock_figures(meas, workdir, vdd, clock_stop, slots, windows):
    def phase(column, edge="fall", path="clock.txt", spans=settled_window(clock_stop), origin=CLOCK_START):
        return edge_phases(meas, workdir, vdd, column, edge, path, spans, origin)

    # ABSOLUTE PHASE AND LANES
    even0, spread = phase("v(lane_clk0)")
    odd0, odd_spread = phase("v(lane_clkb0)")
    spread = max(spread, odd_spread)
    lanes = []
    for lane in range(16):
        value, lane_spread = phase(f"v(lane_clk{lane})")
        lanes.append(wrapped(value[0] - even0[0], -PERIOD / 2))
        spread = max(spread, lane_spread)
    duty_error = wrapped(odd0[0] - even0[0] - UI, -PERIOD / 2)

    # RECEIVER OFFSET
    even_offset, s1 = phase("v(lane_clk0)", path="clock_offset.txt")
    odd_offset, s2 = phase("v(lane_clkb0)", path="clock_offset.txt")
    spread = max(spread, s1, s2)
    duty_per_mv = (wrapped(odd_offset[0] - even_offset[0] - UI, -PERIOD / 2) - duty_error) / (RECEIVER_OFFSET * 1e3)

    # LINE CODES
    line_even, s1 = phase("v(line_clk)", "rise", "line.txt", windows, 0.0)
    line_odd, s2 = phase("v(line_clkb)", "rise", "line.txt", windows, 0.0)
    spread = max(spread, s1, s2)
    moved = {slot: (wrapped(e - line_even[0], -20e-12), wrapped(o - line_odd[0], -20e-12))
             for slot, e, o in zip(slots, line_even, line_odd)}

    # SUPERPOSITION OF THE SINGLE BITS
    def superposed(code, which):
        return sum(moved[(1 << bit, 8)][which] for bit in range(7) if code >> bit & 1)

    raw_error, check_error, tables = 0.0, 0.0, []
    for which in (0, 1):
        full = superposed(127, which)
        scale = moved[(127, 8)][which] / full
        raw_error = max(raw_error, abs(moved[(127, 8)][which] - full), key=abs)
        check_error = max(check_error, moved[(CHECK_CODE, 8)][which] - scale * superposed(CHECK_CODE, which), key=abs)
        start = (even0, odd0)[which][0]
        tables.append([wrapped(start + scale * superposed(code, which), 0.0) for code in range(128)])

    # SKEW, MEASURED AT THE ENDS AND INTERPOLATED
    ends = {skew: moved[(SKEW_DELAY_CODE, skew)][1] - moved[(SKEW_DELAY_CODE, 8)][1] for skew in SKEW_CODES}
    skews = [ends[0] * (8 - s) / 8 if s <= 8 else ends[15] * (s - 8) / 7 for s in range(16)]

    return {
        "clock_even_ps": [t * 1e12 for t in tables[0]],
        "clock_odd_ps": [t * 1e12 for t in tables[1]],
        "skew_ps": [s * 1e12 for s in skews],
        "lane_skew_ps": [s * 1e12 for s in lanes],
        "duty_error_ps": duty_error * 1e12,
        "duty_per_mv_ps": duty_per_mv * 1e12,
    }, {
        "clock_superposition_error_ps": check_error * 1e12,
        "clock_superposition_error_127_ps": raw_error * 1e12,
        "clock_window_spread_ps": spread * 1e12,
    }


# SLICER
# The offset and the trim come from the lane's own front end, line low in calibration, through
# offset.py's deck (its model mode), clocked with the high phases that the clock run gives lane 0's
# slicers. The aperture and clock to q come from bench slicer's deck at the same phases, because
# neither depends on what drives the slicer's inputs.
def lane_phases(meas, workdir, vdd, clock_stop):
    """High phases (s) of lane 0's phi_even and phi_odd at its slicers, over the clock run's last
    three periods, which are the reset phases of the lane's slicers."""
    phases = []
    for column in ("v(lane_clk0)", "v(lane_clkb0)"):
        edges = {}
        for edge in ("rise", "fall"):
            found, spread = edge_phases(meas, workdir, vdd, column, edge, "clock.txt", settled_window(clock_stop),
                                        CLOCK_START)
            if spread > 0.5e-12:
                fail(f"clock run: {column} {edge} edges spread by {spread * 1e12:.2f} ps in the last periods")
            edges[edge] = found[0]
        phases.append(wrapped(edges["fall"] - edges["rise"], 0.0))
    return phases


def waiting_job(runner, root, name, argv, part, needs, environment):
    """A script in a folder of its own that starts once the jobs named in needs have ended.
    environment(ended) gives the variables that it takes from them."""
    folder = runner.workdir / name
    folder.mkdir(exist_ok=True)
    job = runner.script(name, argv, root, None, part)

    def prepare(job, ended):
        job["env"] = dict(os.environ, SIGNOFF_DIR=str(folder), **environment(ended))

    job.update(needs=needs, prepare=prepare)
    return job


def offset_job(runner, root, name, mode, part, needs, environment):
    return waiting_job(runner, root, name, [sys.executable, str(root / "benches" / "offset.py"), mode], part, needs,
                       environment)


def slicer_jobs(runner, meas, root, vdd, clock_stop, bench):
    """The slicer figures of the model, and for bench lane the slicers' kick on a quiet line."""
    phases = {}

    def reset_phases(ended):
        if not phases:
            phases["even"], phases["odd"] = lane_phases(meas, runner.workdir, vdd, clock_stop)
        return {"OFFSET_RESET_PS": f"{phases['even'] * 1e12:.3f},{phases['odd'] * 1e12:.3f}"}

    def kick_setting(ended):
        aperture = figures(ended["slicer"], ["sampling_delay_ps"], "slicer.sh")["sampling_delay_ps"]
        return dict(reset_phases(ended), OFFSET_APERTURE_PS=f"{aperture:.4f}")

    # Bench slicer's deck clocks one slicer, so it takes the low phase of the mean of the two halves,
    # which differ by 0.25 ps or less.
    def low_phase(ended):
        reset_phases(ended)
        return {"SLICER_LOW_PS": f"{PERIOD * 1e12 - (phases['even'] + phases['odd']) * 1e12 / 2:.3f}"}

    jobs = [offset_job(runner, root, "slicer_lane", "model", "slicer", ["clock"], reset_phases),
            waiting_job(runner, root, "slicer", ["bash", str(root / "benches" / "slicer.sh")], "slicer", ["clock"],
                        low_phase)]
    if bench == "lane":
        jobs.insert(1, offset_job(runner, root, "kick", "kick", "kick", ["clock", "slicer"], kick_setting))
    return jobs, phases


def slicer_figures(lane_log, slicer_log):
    """Model parameters, and the figures printed beside them."""
    names = [f"slicer_offset_{key}_mv" for key in SLICERS] + [f"hysteresis_{key}_mv" for key in SLICERS]
    names += [f"trim_{way}_{code}_mv" for code in TRIM_CODES for way in ("down", "up")]
    names += ["phi_high_even_ps", "phi_high_odd_ps", "lane_phase_even_ps", "lane_phase_odd_ps"]
    lane = figures(lane_log, names, "offset.py model")
    found = figures(slicer_log, ["sampling_delay_ps", "clk_to_q_typ_ps"], "slicer.sh")
    params = {
        "slicer_offset_mv": sum(lane[f"slicer_offset_{key}_mv"] for key in SLICERS) / len(SLICERS),
        "trim_codes": list(TRIM_CODES),
        "trim_up_mv": [lane[f"trim_up_{code}_mv"] for code in TRIM_CODES],
        "trim_down_mv": [lane[f"trim_down_{code}_mv"] for code in TRIM_CODES],
        "aperture_ps": found["sampling_delay_ps"],
        "clk_to_q_ps": found["clk_to_q_typ_ps"],
    }
    checks = dict(lane)
    checks["hysteresis_mv"] = max(lane[f"hysteresis_{key}_mv"] for key in SLICERS)
    return params, checks


def kick_table(kick_log):
    """Each half's kick against the input level at rest, as babrx-meas margin --kick takes it (V)."""
    count = int(figures(kick_log, ["kick_levels"], "offset.py kick")["kick_levels"])
    names = [f"kick_level_{k}_mv" for k in range(count)]
    names += [f"kick_{half}_{k}_mv" for half in ("even", "odd") for k in range(count)]
    names += [f"kick_reference_start_{k}_mv" for k in range(count)]
    found = figures(kick_log, names, "offset.py kick")
    table = {half: [(found[f"kick_level_{k}_mv"] / 1000, found[f"kick_{half}_{k}_mv"] / 1000) for k in range(count)]
             for half in ("even", "odd")}
    table["reference_start_mv"] = sum(found[f"kick_reference_start_{k}_mv"] for k in range(count)) / count
    return table


# BLOCK SIMULATIONS
def block_simulations(runner, meas, top, blocks, vdd, root, bench):
    workdir = runner.workdir
    transmitter_text, rise_at, fall_at, transmitter_stop = transmitter_deck(top, blocks, vdd)
    clock_text, clock_stop = clock_deck(top, vdd)
    line_text, slots, windows = line_deck(top, vdd)
    # The clock run goes first, because the slicer figures take their clock phases from it.
    slicer_list, phases = slicer_jobs(runner, meas, root, vdd, clock_stop, bench)
    logs = runner.run([
        runner.deck("clock", clock_text, "clock_done", "clock"),
        *slicer_list,
        runner.deck("line", line_text, "line_done", "clock"),
        runner.deck("transmitter", transmitter_text, "transmitter_done", "data"),
        runner.deck("channel", channel_deck(top, blocks), "channel_done", "data"),
        runner.deck("static", static_deck(top, blocks, vdd), "static_done", "data"),
        runner.deck("dac", dac_deck(top, blocks, vdd), "dac_done", "dac"),
        runner.deck("dac_sweep", threshold.dac_sweep_deck(top, vdd), "sweep_done", "dac"),
    ])

    # LEVELS
    params, checks = {}, {}
    levels = figures(logs["static"], ["base_mv", "high_mv", "cal_level_mv", "vref_mid_mv", "vref_hi_mv",
                                      "tx_zeros", "tx_ones", "drive_step_mv"], "static deck")
    if levels["tx_zeros"] > 0.1 or levels["tx_ones"] < 0.4:
        fail(f"static deck: transmitter pads at {levels['tx_zeros']:.3f} and {levels['tx_ones']:.3f} of vdd, "
             "not low and high")
    for key in ("base_mv", "high_mv", "vref_mid_mv", "vref_hi_mv", "cal_level_mv"):
        params[key] = levels[key]

    # EDGES
    # The transmitter's rises and falls go through the channel's transfer, which the .ac run gives
    # without the dispersion that a transient of the line ladder adds at picosecond steps.
    edge_file = workdir / "edges.txt"
    text = meas("data", "steps", workdir / "transmitter.txt", "--even", "v(xtx_data_even.drive)",
                "--odd", "v(xtx_data_odd.drive)", "--reference", "v(xtx_data_quiet.drive)",
                "--from", rise_at - 2 * UI, "--rise-at", rise_at, "--split", fall_at - 2 * UI, "--fall-at", fall_at,
                "--to", transmitter_stop, "--ac", workdir / "channel_victim.txt", "--ac-column", "v(xfront.in)",
                "--ac-reference", "v(xtx_data.drive)", "--out-from", EDGE_START, "--out-to", EDGE_START + EDGE_SPAN,
                "--out-step", STEP, "--scale", 1000, "--duration", 4 * (transmitter_stop - rise_at),
                "--settled", levels["drive_step_mv"] / 1000, "--label", "edge", "--write", edge_file)
    for name in ("rise_even", "rise_odd", "fall_even", "fall_odd"):
        params[f"{name}_mv"] = vector_line(text, f"edge_{name}", "babrx-meas steps", "edge_count")
    for name in ("edge_settle_pct", "edge_end_pct", "edge_split_error_pct"):
        checks[name] = figures(text, [name], "babrx-meas steps")[name]
    # A rise that has not settled by the split, or a fall that has not by the end, would carry its
    # tail into every edge pair of the model.
    if abs(checks["edge_split_error_pct"]) > TX_SETTLED_PCT or abs(checks["edge_end_pct"]) > TX_SETTLED_PCT:
        fail(f"transmitter deck: the rise misses the static step by {checks['edge_split_error_pct']:.4f} % at the "
             f"split and the fall leaves {checks['edge_end_pct']:.4f} % at the end, beyond {TX_SETTLED_PCT} %")

    for name, source in (("fext0_mv", "v(agg0_src)"), ("fext2_mv", "v(agg2_src)")):
        index = name[4]
        pulse_file = workdir / f"fext{index}_pulse.txt"
        meas("data", "s21-pulse", workdir / f"channel_aggressor{index}.txt", "--column", "v(xfront.in)",
             "--reference", source, "--scale", 1, "--amplitude", vdd, "--width", UI, "--rise", EDGE,
             "--launch", -EDGE / 2, "--duration", 4 * FEXT_SPAN, "--write", pulse_file)
        params[name] = meas.vector("data", name, pulse_file, "--column", "pulse", "--from", FEXT_START,
                                   "--to", FEXT_START + FEXT_SPAN, "--step", STEP, "--scale", 1000)

    # DAC
    dac = figures(logs["dac"], ["dac_tau_ns", "dac_tau_two_ns"], "dac deck")
    try:
        params["dac_mv"] = threshold.model_levels(threshold.sweep_levels(logs["dac_sweep"]))
    except threshold.BenchError as error:
        fail(f"dac_sweep: {error}")
    params["dac_tau_ns"] = dac["dac_tau_ns"]
    checks["dac_tau_two_ns"] = dac["dac_tau_two_ns"]

    # SLICER AND CLOCK
    slicer, slicer_checks = slicer_figures(logs["slicer_lane"], logs["slicer"])
    params.update(slicer)
    checks.update(slicer_checks)
    clock, clock_checks = clock_figures(meas, workdir, vdd, clock_stop, slots, windows)
    params.update(clock)
    checks.update(clock_checks)
    checks.update(step_checks(meas, workdir, params, edge_file))
    settings = {"phases": phases, "kick": kick_table(logs["kick"]) if "kick" in logs else None}
    return params, checks, settings


def step_checks(meas, workdir, params, edge_file):
    """The sum of the edges over runs of ones and zeros that start on either half, against the
    static deck's levels, over the last two UI of each run."""
    run = int(EDGE_SPAN / UI) + 4
    lead = 16
    bits = [0] * lead + [1] * run + [0] * (run + 1) + [1] * run + [0] * run
    pattern = workdir / "settled_runs.txt"
    pattern.write_text("".join(map(str, bits)) + "\n")
    text = meas("data", "edge-sum", edge_file, "--pattern", pattern, "--ui", UI, "--base", params["base_mv"],
                "--out-from", 0, "--out-to", len(bits) * UI, "--out-step", STEP, "--label", "level")
    level = vector_line(text, "level", "babrx-meas edge-sum")
    stride = int(round(UI / STEP))
    changes = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]] + [len(bits)]
    errors = {1: [], 0: []}
    for before, after in zip(changes, changes[1:]):
        # the last two UI before the next edge's record starts, one UI ahead of its bit
        end = (after - after % 2 - 1) * stride
        target = params["high_mv"] if bits[before] else params["base_mv"]
        errors[bits[before]] += [value - target for value in level[end - 2 * stride:end + 1]]
    step = params["high_mv"] - params["base_mv"]
    return {"step_sum_high_error_pct": max(errors[1], key=abs) / step * 100,
            "step_sum_low_error_pct": max(errors[0], key=abs) / step * 100}


# PARAMETER FILE
PARAM_KEYS = ("corner", "vdd_v", "ui_ps", "step_ps", "base_mv", "high_mv", "edge_start_ps", "rise_even_mv",
              "rise_odd_mv", "fall_even_mv", "fall_odd_mv", "fext_start_ps", "fext0_mv", "fext2_mv", "vref_mid_mv", "vref_hi_mv",
              "cal_level_mv", "dac_mv", "dac_tau_ns", "slicer_offset_mv", "trim_codes", "trim_up_mv",
              "trim_down_mv", "aperture_ps", "clk_to_q_ps", "clock_even_ps", "clock_odd_ps", "skew_ps",
              "lane_skew_ps", "duty_error_ps", "duty_per_mv_ps")


def write_params(path, params, corner, vdd, command):
    params = dict(params, corner=corner, vdd_v=vdd, ui_ps=UI * 1e12, step_ps=STEP * 1e12,
                  edge_start_ps=EDGE_START * 1e12, fext_start_ps=FEXT_START * 1e12)
    lines = [f"# Written by benches/link.py ({command}) from block simulations at corner {corner}."]
    for key in PARAM_KEYS:
        value = params[key]
        if isinstance(value, list):
            text = " ".join(f"{v:.6g}" for v in value)
        elif isinstance(value, str):
            text = value
        else:
            text = f"{value:.6g}"
        lines.append(f"{key} = {text}")
    path.write_text("\n".join(lines) + "\n")


# MODEL AND TRAINING
EYE_FIGURES = ("eye_height_mv", "eye_height_in_step_mv", "eye_height_dfe_off_mv", "launch_skew_tolerance_ps",
               "worst_lane", "worst_aggressor_phase_ps", "delay_code", "skew_code", "threshold_headroom_mv",
               "trim_residual_mv", "settled_ones_error_mv", "settled_zeros_error_mv")


def lane_codes(found, lane):
    return ({key: int(found[f"threshold_code_{lane}_{key}"]) for key in SLICERS},
            {key: int(found[f"trim_bits_{lane}_{key}"]) for key in SLICERS})


def code_names(lane):
    return [f"{kind}_{lane}_{key}" for kind in ("threshold_code", "trim_bits", "trim_code") for key in SLICERS]


def model_and_training(runner, tools, params, eye_tables=(), trace=()):
    """Eye scan on 16 lanes, then training of all lanes and again with lane 5 beyond its trim range."""
    eye = figures(runner.tool([tools["model"], "eye", params, *eye_tables], "model"), EYE_FIGURES,
                  "babrx-model eye")
    codes = ["--delay-code", int(eye["delay_code"]), "--skew-code", int(eye["skew_code"]),
             "--aggressor-phase", eye["worst_aggressor_phase_ps"]]
    names = ["training_time_us", "lanes_done", "lanes_failed", "check_errors", "cal_fail_5"]
    named = figures(runner.tool([tools["train"], params, *codes, *trace], "training"), names + code_names(0),
                    "babrx-train")
    # The stated 90 mV adds to lane 5's own eh seed (-24 mV), so the lane lies beyond the trim range at
    # every corner. Set against the seed, it came within 3 mV of the range's end with R and C at +15 %
    # on fast devices, and inside the range at ff_cold so crossed.
    beyond = figures(runner.tool([tools["train"], params, *codes, "--extra-offset", "5:eh:-90"], "training"),
                     names, "babrx-train")
    return eye, named, beyond


def lane_zero_training(runner, tools, params, eye):
    """Lane 0 trained alone with its named seeds, at the worst aggressor phase of lane 0."""
    delay, skew = int(eye["delay_code"]), int(eye["skew_code"])
    worst = figures(runner.tool([tools["model"], "eye", params, "--lanes", 1, "--delay-code", delay,
                                 "--skew-code", skew], "model"),
                    ["worst_aggressor_phase_ps", "eye_height_mv"], "babrx-model eye")
    found = figures(runner.tool([tools["train"], params, "--delay-code", delay, "--skew-code", skew, "--lanes", 1,
                                 "--aggressor-phase", worst["worst_aggressor_phase_ps"]], "training"),
                    ["training_time_us", "lane_done_0", "lane_fail_0"] + code_names(0), "babrx-train")
    return worst["worst_aggressor_phase_ps"] * 1e-12, found


# DATASHEET FILES
# The datasheet draws the model eye and lane 0's training from tables that bench model's own eye
# scan and 16-lane training write, and names the commit recorded here, so that none of it is
# recomputed after the run. The tables add about 5 CPU seconds to the eye scan at a corner.
def datasheet_arguments(workdir, bench):
    if bench != "model":
        return (), ()
    return (("--contour", workdir / "eye_contour.txt", "--bathtub", workdir / "eye_bathtub.txt"),
            ("--trace", workdir / "training_trace.txt"))


def git_output(root, *args):
    # Concurrent corners run this at once, so git must not take the index lock to refresh it.
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, GIT_OPTIONAL_LOCKS="0"))
    if result.returncode != 0:
        raise OSError(result.stderr.strip())
    return result.stdout


def write_sources(root, workdir):
    """The commit of the tree and every file that differs from it, as the bench starts. The bench
    needs neither, so a copy of the project outside git records an unknown commit and runs on."""
    path = workdir / "sources.txt"
    try:
        top = Path(git_output(root, "rev-parse", "--show-toplevel").strip())
        if top.resolve() != root.resolve():
            raise OSError(f"the git work tree is {top}, not {root}")
        commit = git_output(root, "rev-parse", "HEAD").strip()
        status = git_output(root, "status", "--porcelain=v1", "--untracked-files=all")
    except OSError as error:
        reason = (str(error).strip().splitlines() or ["git failed"])[0]
        path.write_text(f"commit = unknown\n# {reason}\n")
        return
    lines = [f"commit = {commit}"]
    for line in status.splitlines():
        lines += [f"changed = {name}" for name in line[3:].split(" -> ")]
    path.write_text("\n".join(lines) + "\n")


# TRIMS AGAINST THE TRANSISTOR SLICERS
# Lane 0's trims from training on the model are set on the transistor slicers of offset.py's deck,
# with lane 0's named seeds and the lane's clock phases, and the turn of each slicer's vote is found
# (offset.py residual). What is left of the seed there is the residual, and the trim curve of the
# same bench, as the model interpolates it (babrx-model trim), turns it into the code at which the
# vote would turn exactly. offset_cal keeps the last magnitude that leaves its first vote unchanged,
# so on these slicers it would end on that code truncated toward zero.
def trim_moves(runner, tools, params_path):
    """Trip point move (mV, positive down) of every signed code from -31 to 31, whose positive values
    move it down as in bench offset, from the model's own trim law."""
    found = figures(runner.tool([tools["model"], "trim", params_path], "residual"),
                    [f"trim_shift_{code}_mv" for code in range(64)], "babrx-model trim")
    return {code: -found[f"trim_shift_{32 + code if code > 0 else -code}_mv"] for code in range(-31, 32)}


def code_for_move(moves, move):
    """The signed code, not rounded, whose move is the given one, within -31 to 31, interpolated
    between codes."""
    codes = sorted(moves)
    if codes != list(range(-31, 32)):
        fail("the trim moves do not cover codes -31 to 31")
    if any(moves[b] <= moves[a] for a, b in zip(codes, codes[1:])):
        fail("the trim curve does not move the trip point down with every code")
    if move <= moves[-31]:
        return -31.0
    if move >= moves[31]:
        return 31.0
    for code in codes[:-1]:
        low, high = moves[code], moves[code + 1]
        if low <= move <= high:
            return code + (move - low) / (high - low)


def toward_zero(value):
    return int(value) if value >= 0 else -int(-value)


def excess(model, needed):
    """Trained code less the needed one, positive where the trained code lies beyond it in the
    needed code's direction."""
    return model - needed if needed >= 0 else needed - model


def slicer_trim(model, residual, moves):
    """One slicer's trained code against what its transistor slicer needs, from the residual (mV)
    that the trained code leaves."""
    if model not in moves:
        fail(f"trained trim {model} lies outside the trim curve")
    residual = number(residual, "trim residual")
    needed = code_for_move(moves, moves[model] + residual)
    transistor = max(-31, min(31, toward_zero(needed)))
    return {"model": model, "residual_mv": residual, "needed": needed, "transistor": transistor,
            "difference": model - transistor, "excess": excess(model, needed)}


def trim_bias(trims):
    """Mean excess of lane 0's four slicers, in codes."""
    if sorted(trims) != sorted(SLICERS):
        fail(f"trim bias needs the slicers {', '.join(SLICERS)}, not {', '.join(sorted(trims))}")
    return sum(number(trims[key]["excess"], f"trim excess of {key}") for key in SLICERS) / len(SLICERS)


def trim_comparison(runner, root, tools, params_path, named, phases):
    """Lane 0's trims on the model against the codes that its transistor slicers need."""
    model = {key: -int(named[f"trim_code_0_{key}"]) for key in SLICERS}

    def setting(ended):
        return {"OFFSET_RESET_PS": f"{phases['even'] * 1e12:.3f},{phases['odd'] * 1e12:.3f}", "OFFSET_LANE": "0",
                "OFFSET_TRIMS": ",".join(str(model[key]) for key in SLICERS)}

    job = offset_job(runner, root, "residual", "residual", "residual", [], setting)
    log = runner.run([job])["residual"]
    names = [f"{kind}_{key}" for key in SLICERS for kind in ("trim", "residual", "named")]
    found = figures(log, [name if name.startswith("trim") else f"{name}_mv" for name in names], "offset.py residual")
    moves = trim_moves(runner, tools, params_path)
    result = {}
    for key in SLICERS:
        if int(found[f"trim_{key}"]) != model[key]:
            fail(f"offset.py residual ran {key} at code {int(found[f'trim_{key}'])}, not {model[key]}")
        result[key] = slicer_trim(model[key], found[f"residual_{key}_mv"], moves)
    return result


# MISMATCH
def named_offsets(runner, tools):
    """Lane 0's slicer offsets and the clock receiver's offset, in mV, as the model draws them."""
    names = [f"offset_mv_0_{key}" for key in SLICERS] + ["clock_offset_mv"]
    found = figures(runner.tool([tools["model"], "mismatch"], "model"), names, "babrx-model mismatch")
    offsets = {key: found[f"offset_mv_0_{key}"] for key in SLICERS}
    offsets["clock"] = found["clock_offset_mv"]
    return offsets


def mismatch_shifts(offsets):
    """delvtrand in V for each input device. A slicer's offset is split evenly between its pair, since
    a shift of x on Nin moves the trip point up by x and one on Nref moves it down by x. The clock
    receiver takes its whole offset on Npp, as the clock run that measures duty_per_mv_ps does."""
    shifts = {}
    for key in SLICERS:
        shifts[f"@n.xlane.xslicer_{key}.nin[delvtrand]"] = offsets[key] / 2000
        shifts[f"@n.xlane.xslicer_{key}.nref[delvtrand]"] = -offsets[key] / 2000
    shifts["@n.xclock.xreceiver.npp[delvtrand]"] = offsets["clock"] / 1000
    return shifts


def shift_lines(shifts):
    """alter lines, and a read-back of every device, so the log shows what each one took."""
    lines = [f"alter {device}={value:.9g}" for device, value in shifts.items()]
    for index, device in enumerate(shifts):
        lines += [f"let shift{index} = {device}", f'echo "shift_{index} = $&shift{index}"']
    return "\n".join(lines)


def check_shifts(log, shifts):
    found = figures(log, [f"shift_{index}" for index in range(len(shifts))], "lane deck")
    for index, (device, value) in enumerate(shifts.items()):
        # ngspice echoes six significant digits
        if abs(found[f"shift_{index}"] - value) > 1e-5 * abs(value) + 1e-12:
            fail(f"lane deck: {device} reads back {found[f'shift_{index}']}, not {value:.9g}")


# TRANSISTOR LANE
# The run starts from the supplies, so the clock path and the demux pipeline need about 2 ns
# before the first clean word at the slow corners.
COMPARE_FROM = 2.0e-9
# The input level at which each instant's kick is looked up is read this long before the clock's
# crossing, when the kick of the slicers of a half has barely begun: at tt it starts about 2 ps
# before the crossing and is complete 4 ps after it.
KICK_LEAD = 4e-12
COMPARED_WORDS = 16


def bit_file(meas, workdir, name, order, count, skip):
    path = workdir / f"{name}.bits"
    meas("lane", "prbs", "--order", order, "--count", count + skip, "--write", path)
    bits = [int(c) for c in path.read_text() if c in "01"]
    if len(bits) != count + skip:
        fail(f"{path} holds {len(bits)} bits, not {count + skip}")
    if skip:
        path.write_text("".join(str(b) for b in bits[skip:]) + "\n")
    return path, bits[skip:]


def lane_deck(top, blocks, params, vdd, codes, trims, delay, skew, phase, victim, aggressors, shifts,
              reference_start_mv):
    stop = COMPARE_FROM + COMPARED_WORDS * WORD + 0.35e-9
    # The far-end clock starts at mid supply as in the clock run, so the sample clocks settle to the
    # phases that the model was given.
    text = top + supplies() + clock_source("", vdd, stop) + data_path("")
    text += "\n* FORWARDED CLOCK DRIVERS\n" + clock_drivers("", False) + forwarded_clock()

    # SOURCES
    # Victim bit n changes at R_n = (n - 1) UI, even bits on the even source and odd bits on the
    # odd one. Aggressor bit m has its source edge at the common phase plus m UI.
    for half, parity in (("even", 0), ("odd", 1)):
        changes = [(CLOCK_START + (n - 1) * UI, bit) for n, bit in enumerate(victim) if n % 2 == parity]
        text += pwl(f"Vd_{half}", f"d_{half}_src", changes, vdd) + "\n"
    for index, bits in zip((0, 2), aggressors):
        changes = [(CLOCK_START + phase + m * UI, bit) for m, bit in enumerate(bits)]
        text += pwl(f"Vagg{index}", f"agg{index}_src", changes, vdd) + "\n"

    # LANE AND CLOCK PATH
    text += instance("Xlane", blocks, "rx_lane", lane_nodes(codes, trims, "rx_pad", ("lane_clk0", "lane_clkb0"))) + "\n"
    text += clock_path_instance(delay, skew) + "\n" + replica_loads(1) + "\n"
    # The latches of the demux and the MOS caps of the clock path leave no operating point at some
    # corners, so the run starts from the supplies with the slow nets at their settled values. The
    # references start where the quiet kick runs settle them, 1.1 to 2.2 mV below rest, but the
    # slicers' start-up lifts them to within 0.3 mV of rest within the first ns, and there they stay.
    settled = [f"v(xlane.vref_mid)={params['vref_mid_mv'] / 1000:.5f}",
               f"v(xlane.vref_hi)={params['vref_hi_mv'] / 1000:.5f}",
               f"v(xlane.in)={params['base_mv'] / 1000:.5f}"]
    settled += [f"v(xlane.ref_{key})={(params['dac_mv'][codes[key]] + reference_start_mv) / 1000:.5f}"
                for key in SLICERS]
    text += ".ic " + " ".join(settled) + "\n"
    columns = ["v(clk_word)"] + [f"v(q{h}{i})" for i in range(4) for h in "eo"]
    columns += ["i(vtxd)", "i(vtxc)", "i(vlane)", "i(vclk)", "v(xlane.in)", "v(lane_clk0)", "v(lane_clkb0)"]
    columns += [f"v(xlane.ref_{key})" for key in SLICERS]
    columns += [f"v(agg{index}_near)" for index in (0, 2)]
    text += f"""
.tran 2p {ps(stop)} uic
.control
{shift_lines(shifts)}
run
set wr_singlescale
set wr_vecnames
wrdata lane.txt {' '.join(columns)}
echo lane_done
.endc
.end
"""
    return text, stop


def transistor_lane(runner, meas, tools, top, blocks, params, params_path, vdd, eye, phase, trained, offsets, kick):
    workdir = runner.workdir
    delay, skew = int(eye["delay_code"]), int(eye["skew_code"])
    codes, trims = lane_codes(trained, 0)
    shifts = mismatch_shifts(offsets)
    stop = COMPARE_FROM + COMPARED_WORDS * WORD + 0.35e-9
    victim_path, victim = bit_file(meas, workdir, "victim", 7, int(stop / UI) + 4, 0)
    aggressor_count = int((stop - CLOCK_START - phase) / UI) + 4
    _, aggressor0 = bit_file(meas, workdir, "aggressor0", 9, aggressor_count, 9)
    _, aggressor2 = bit_file(meas, workdir, "aggressor2", 11, aggressor_count, 11)
    text, stop = lane_deck(top, blocks, params, vdd, codes, trims, delay, skew, phase, victim,
                           (aggressor0, aggressor2), shifts, kick["reference_start_mv"])
    logs = runner.run([runner.deck("lane", text, "lane_done", "lane")])
    check_shifts(logs["lane"], shifts)
    return lane_figures(runner, meas, tools, params, params_path, vdd, delay, skew, phase, codes, trims,
                        victim_path, deck_devices(blocks, text), kick)


def lane_figures(runner, meas, tools, params, params_path, vdd, delay, skew, phase, codes, trims, victim_path,
                 devices, kick):
    lane_file = runner.workdir / "lane.txt"
    compare_to = COMPARE_FROM + COMPARED_WORDS * WORD

    # BITS
    settle = meas.figures("lane", ["settle_count"], "edges", lane_file, "--column", "v(clk_word)",
                          "--threshold", vdd / 2, "--window", f"settle:1e-12:{COMPARE_FROM}")
    # The half that samples first within a word depends on the word clock's phase, as it does for
    # the logic's aligner, so both orders are checked and the better one is reported with the other.
    results = []
    for first, second in (("e", "o"), ("o", "e")):
        columns = []
        for index in range(4):
            columns += ["--data", f"v(q{first}{index})", "--data", f"v(q{second}{index})"]
        found = meas.figures("lane", ["errors", "bits", "offset"], "bits", lane_file, "--clock", "v(clk_word)",
                             "--clock-threshold", vdd / 2, "--threshold", vdd / 2, *columns,
                             "--skip-words", int(settle["settle_count"]), "--min-bits", 127)
        results.append((found["errors"], first, found))
    results.sort(key=lambda r: r[0])

    # AGGRESSORS
    # Each aggressor's own waveform at its end of the trace, where its 50 ohm source drives the
    # line: the swing there is about 0.6 of the supply (0.43 V of 0.7 V at tt in an ngspice run,
    # outside the tree, of the source into the trace alone), so a quarter of the supply lies inside it. An aggressor counts as
    # switching when it crosses that level at least once every 4 UI of the compared window on
    # average; a PRBS pattern changes about every 2 UI. The trace's delay of a few UI between this
    # end and the victim's decisions is small against the window.
    window_ui = (compare_to - COMPARE_FROM) / UI
    aggressors = meas.figures("lane", ["toggling", "edges_0", "edges_1"], "toggles", lane_file,
                              "--column", "v(agg0_near)", "--column", "v(agg2_near)", "--threshold", vdd / 4,
                              "--from", COMPARE_FROM, "--to", compare_to, "--min-edges", int(window_ui / 4))

    # ENERGY
    power = meas.figures("lane", [f"{k}_pj" for k in ("txd", "txc", "lane", "clk")], "energy", lane_file,
                         "--from", COMPARE_FROM, "--to", compare_to,
                         *[a for k in ("txd", "txc", "lane", "clk") for a in ("--supply", f"{k}:{vdd}:i(v{k})")])
    window_bits = (compare_to - COMPARE_FROM) / UI
    per_bit = {k: power[f"{k}_pj"] / window_bits for k in ("txd", "txc", "lane", "clk")}

    # SAMPLING MARGIN
    # Each half is sampled at its clock's falling edge at the slicers plus the aperture, against
    # the threshold that the sent bit before selects, as the model does. The victim file is the
    # sent sequence itself, so both sides number a decision by its index there, as the model's
    # bit n whose source changes at (n - 1) UI.
    # The slicers of a half kick the shared input up by a few mV as their clock falls, and offset
    # calibration sees the same kick on the same node and trims it with the offset. The model
    # leaves the offset and trim out of its margins, so each half's kick is taken off the transistor
    # input too. It is read on a quiet line at the lane's phases against the input at rest (offset.py
    # kick), and taken off each instant at the input level read KICK_LEAD before the clock's crossing
    # (babrx-meas margin --kick).
    margins = []
    for clock, high, low, half in (("v(lane_clk0)", "eh", "el", "even"), ("v(lane_clkb0)", "oh", "ol", "odd")):
        table = [argument for level, value in kick[half] for argument in ("--kick", f"{level:.6g}:{value:.6g}")]
        margins.append(meas.figures(
            "lane", ["margin_mv", "errors", "samples", "kick_mv", "kick_read_mv", "margin_read_mv"], "margin",
            lane_file, "--column", "v(xlane.in)", "--kick-lead", KICK_LEAD, *table,
            "--threshold-high", f"v(xlane.ref_{high})", "--threshold-low", f"v(xlane.ref_{low})",
            "--clock", clock, "--clock-threshold", vdd / 2, "--edge", "fall",
            "--aperture", params["aperture_ps"] * 1e-12, "--from", COMPARE_FROM, "--to", compare_to,
            "--stride", 2, "--pattern", victim_path, "--no-wrap", "--align", "--min-samples", 60,
            "--decisions", runner.workdir / f"margin_{high}.dec", "--slicer-names", f"{high},{low}"))
    model_decisions = runner.workdir / "model.dec"
    model = figures(runner.tool([
        tools["model"], "lane", params_path, "--bits", victim_path, "--delay-code", delay, "--skew-code", skew,
        "--threshold-codes", ",".join(str(codes[k]) for k in SLICERS),
        "--trim-codes", ",".join(str(trims[k]) for k in SLICERS), "--aggressor-phase", phase * 1e12,
        "--from-ps", (COMPARE_FROM - CLOCK_START) * 1e12, "--to-ps", (compare_to - CLOCK_START) * 1e12,
        "--decisions", model_decisions],
        "model"), ["margin_mv", "margin_with_offset_mv", "decisions", "errors"], "babrx-model lane")

    # AGREEMENT
    # Both sides are read at the same decisions: the model's margin at the transistor lane's least
    # and the transistor margin at the model's least. Every decision in the window must pair.
    agreement = meas.figures(
        "lane", ["pairs", "reference_margin_mv", "reference_bit", "reference_slicer", "model_margin_mv",
                 "model_bit", "model_slicer", "model_at_reference_mv", "reference_at_model_mv",
                 "error_at_reference_pct", "error_at_model_pct", "error_pct", "difference_max_mv",
                 "difference_max_bit", "difference_max_slicer", "zeros", "ones", "zeros_gap_mv", "ones_gap_mv",
                 "offset_error_mv", "eye_error_mv"],
        "agreement", "--reference", runner.workdir / "margin_eh.dec", "--reference", runner.workdir / "margin_oh.dec",
        "--model", model_decisions, "--slicers", ",".join(SLICERS), "--pairs", round(window_bits),
        "--pattern", victim_path)

    return {
        "results": results, "per_bit": per_bit, "devices": devices, "aggressors": aggressors,
        "margin_mv": min(m["margin_mv"] for m in margins), "agreement": agreement,
        "margin_read_mv": min(m["margin_read_mv"] for m in margins),
        "kick_even_mv": margins[0]["kick_mv"], "kick_odd_mv": margins[1]["kick_mv"],
        "kick_read_even_mv": margins[0]["kick_read_mv"], "kick_read_odd_mv": margins[1]["kick_read_mv"],
        "margin_model_with_offset_mv": model["margin_with_offset_mv"],
        "slicer_errors": sum(m["errors"] for m in margins), "samples": sum(m["samples"] for m in margins),
        "model_decisions": model["decisions"], "model_errors": model["errors"],
    }


def tool_paths(root):
    tools = {}
    for key, name, target in (("meas", "babrx-meas", "meas"), ("model", "babrx-model", "model"),
                              ("train", "babrx-train", "logic")):
        tools[key] = root / "build" / "bin" / name
        if not tools[key].exists():
            fail(f"build/bin/{name} is missing, run make {target}")
    return tools


# MAIN
def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        fail("usage: link.py model|lane")
    bench = sys.argv[1]
    root = Path.cwd()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    tools = tool_paths(root)

    write_sources(root, workdir)
    runner = Runner(workdir)
    meas = Meas(runner, tools["meas"])
    _, blocks = build_netlist(workdir, root)
    top = header(workdir, f"babrx {bench} bench at {corner}")

    # BLOCK SIMULATIONS, MODEL AND TRAINING
    params, checks, settings = block_simulations(runner, meas, top, blocks, vdd, root, bench)
    params_path = workdir / "params.txt"
    write_params(params_path, params, corner, vdd, f"bench {bench}")
    eye, named, beyond = model_and_training(runner, tools, params_path, *datasheet_arguments(workdir, bench))
    # The channel's own tail past the edge record is left out of every edge that old.
    if max(abs(eye["settled_ones_error_mv"]), abs(eye["settled_zeros_error_mv"])) > EDGE_TAIL_MV:
        fail(f"the edge records end {eye['settled_ones_error_mv']:.3f} and {eye['settled_zeros_error_mv']:.3f} mV "
             f"from the static levels, beyond {EDGE_TAIL_MV} mV, so the channel's tail outlasts them")

    for key in ("base_mv", "high_mv", "cal_level_mv", "vref_mid_mv", "vref_hi_mv", "dac_tau_ns",
                "slicer_offset_mv", "aperture_ps", "clk_to_q_ps", "duty_error_ps", "duty_per_mv_ps"):
        print(f"{key} = {params[key]:.4f}")
    for key, value in checks.items():
        print(f"{key} = {value:.4f}")
    for key in EYE_FIGURES:
        print(f"{key} = {eye[key]:.6g}")
    print(f"training_time_us = {max(named['training_time_us'], beyond['training_time_us']):.4f}")
    print(f"training_time_named_us = {named['training_time_us']:.4f}")
    print(f"training_time_lane5_us = {beyond['training_time_us']:.4f}")
    for key in ("lanes_done", "lanes_failed", "check_errors"):
        print(f"training_{key} = {int(named[key])}")
        print(f"training_lane5_{key} = {int(beyond[key])}")
    print(f"lane5_cal_fail = {int(beyond['cal_fail_5'])}")
    for name in code_names(0):
        print(f"{name} = {int(named[name])}")

    # TRIMS AGAINST THE TRANSISTOR SLICERS
    if bench == "model":
        trims = trim_comparison(runner, root, tools, params_path, named, settings["phases"])
        for key, found in trims.items():
            print(f"trim_model_{key} = {found['model']}")
            print(f"trim_residual_{key}_mv = {found['residual_mv']:.3f}")
            print(f"trim_needed_{key} = {found['needed']:.2f}")
            print(f"trim_transistor_{key} = {found['transistor']}")
            print(f"trim_difference_{key} = {found['difference']}")
            print(f"trim_excess_{key} = {found['excess']:.3f}")
        print(f"trim_difference_steps = {max(abs(found['difference']) for found in trims.values())}")
        print(f"trim_bias_steps = {trim_bias(trims):.3f}")

    # TRANSISTOR LANE
    if bench == "lane":
        offsets = named_offsets(runner, tools)
        phase, trained_codes = lane_zero_training(runner, tools, params_path, eye)
        trained = int(trained_codes["lane_done_0"] == 1 and trained_codes["lane_fail_0"] == 0)
        lane = transistor_lane(runner, meas, tools, top, blocks, params, params_path, vdd, eye, phase, trained_codes,
                               offsets, settings["kick"])
        errors, first_half, found = lane["results"][0]
        per_bit = lane["per_bit"]
        print(f"errors = {int(errors)}")
        print(f"bits = {int(found['bits'])}")
        print(f"bit_offset = {int(found['offset'])}")
        print(f"odd_half_first = {1 if first_half == 'o' else 0}")
        print(f"errors_other_order = {int(lane['results'][1][0])}")
        print(f"aggressors = {int(lane['aggressors']['toggling'])}")
        print(f"aggressor0_edges = {int(lane['aggressors']['edges_0'])}")
        print(f"aggressor2_edges = {int(lane['aggressors']['edges_1'])}")
        print(f"trained = {trained}")
        print(f"aggressor_phase_ps = {phase * 1e12:.3f}")
        for name in code_names(0):
            print(f"{name.replace('_0_', '_lane_')} = {int(trained_codes[name])}")
        # Lane 0 trained alone carries the same seeds and noise as in the 16-lane run, so its trims
        # must come out the same.
        same = all(trained_codes[f"trim_bits_0_{key}"] == named[f"trim_bits_0_{key}"] for key in SLICERS)
        print(f"lane_trims_as_named = {int(same)}")
        for key in SLICERS:
            print(f"lane_offset_{key}_mv = {offsets[key]:.4f}")
        print(f"lane_clock_offset_mv = {offsets['clock']:.4f}")
        print(f"energy_pj_per_bit = {per_bit['txd'] + per_bit['lane'] + (per_bit['clk'] + per_bit['txc']) / 16:.4f}")
        print(f"energy_one_lane_pj_per_bit = {sum(per_bit.values()):.4f}")
        for key, value in per_bit.items():
            print(f"energy_{key}_pj_per_bit = {value:.4f}")
        print(f"devices = {lane['devices']}")
        agreement = lane["agreement"]
        print(f"margin_mv = {lane['margin_mv']:.3f}")
        print(f"margin_read_mv = {lane['margin_read_mv']:.3f}")
        print(f"kick_even_mv = {lane['kick_even_mv']:.3f}")
        print(f"kick_odd_mv = {lane['kick_odd_mv']:.3f}")
        print(f"kick_read_even_mv = {lane['kick_read_even_mv']:.3f}")
        print(f"kick_read_odd_mv = {lane['kick_read_odd_mv']:.3f}")
        print(f"lane_reference_start_mv = {settings['kick']['reference_start_mv']:.3f}")
        for k, (level, value) in enumerate(settings["kick"]["even"]):
            print(f"kick_level_{k}_mv = {level * 1000:.3f}")
            print(f"kick_even_{k}_mv = {value * 1000:.3f}")
            print(f"kick_odd_{k}_mv = {settings['kick']['odd'][k][1] * 1000:.3f}")
        print(f"margin_bit = {int(agreement['reference_bit'])}")
        print(f"margin_slicer = {int(agreement['reference_slicer'])}")
        print(f"margin_model_mv = {agreement['model_margin_mv']:.3f}")
        print(f"margin_model_bit = {int(agreement['model_bit'])}")
        print(f"margin_model_slicer = {int(agreement['model_slicer'])}")
        print(f"margin_model_at_bit_mv = {agreement['model_at_reference_mv']:.3f}")
        print(f"margin_at_model_bit_mv = {agreement['reference_at_model_mv']:.3f}")
        print(f"margin_error_at_bit_pct = {agreement['error_at_reference_pct']:.2f}")
        print(f"margin_error_at_model_bit_pct = {agreement['error_at_model_pct']:.2f}")
        print(f"margin_error_pct = {agreement['error_pct']:.2f}")
        print(f"margin_difference_max_mv = {agreement['difference_max_mv']:.3f}")
        print(f"margin_difference_max_bit = {int(agreement['difference_max_bit'])}")
        print(f"margin_difference_max_slicer = {int(agreement['difference_max_slicer'])}")
        print(f"margin_pairs = {int(agreement['pairs'])}")
        print(f"margin_zeros_gap_mv = {agreement['zeros_gap_mv']:.3f}")
        print(f"margin_ones_gap_mv = {agreement['ones_gap_mv']:.3f}")
        print(f"model_offset_error_mv = {agreement['offset_error_mv']:.3f}")
        print(f"model_eye_error_mv = {agreement['eye_error_mv']:.3f}")
        print(f"margin_model_with_offset_mv = {lane['margin_model_with_offset_mv']:.3f}")
        print(f"slicer_errors = {int(lane['slicer_errors'])}")
        print(f"margin_samples = {int(lane['samples'])}")
        print(f"model_decisions = {int(lane['model_decisions'])}")
        print(f"model_errors = {int(lane['model_errors'])}")

    for part, seconds in sorted(runner.cpu.items()):
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_seconds = {sum(runner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
