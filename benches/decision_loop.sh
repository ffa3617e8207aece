#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"

bench_dir=$(cd "$(dirname "$0")" && pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
cd "$SIGNOFF_DIR"

cat > .spiceinit <<INIT
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

# DECKS
python3 - "$bench_dir" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" <<'PY'
import sys

bench_dir, header, netlist = sys.argv[1:4]
open("stops.txt", "w").close()
period = 125.0
ui = 62.5
first_bit = 250.0
ramp = 10.0

def deck(body_file, extra, stop):
    with open("stops.txt", "a") as f:
        f.write(f"{body_file} {stop}\n")
    lines = open(f"{bench_dir}/{body_file}").read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:] + extra
    # The dynamic nodes of the demux leave the operating point without a DC path. A 10 Gohm shunt
    # on every node gives it one and is far below the leakage of the kit's devices.
    out += [".options rshunt=1e10", ".control", f"tran 1p {stop}p 0 2p"]
    return out

def pwl(points):
    text = " ".join(f"{t:.2f}p {v}" for t, v in points)
    return f"pwl({text})"

def clock(first_rise, high, period, stop):
    points = [(0.0, "0")]
    t = first_rise % period
    while t < stop:
        points += [(t, "0"), (t + ramp, "{vdd}"), (t + high, "{vdd}"), (t + high + ramp, "0")]
        t += period
    return pwl(points)

# PATTERN
# Pairs (1100) make the selected slicer of each half change at every bit of that half, then PRBS7
# from a fixed seed.
bits = [1, 1, 0, 0] * 4
state = 0x5A
for _ in range(40):
    new = ((state >> 6) ^ (state >> 5)) & 1
    state = ((state << 1) | new) & 0x7F
    bits.append(new)
with open("bits.txt", "w") as f:
    f.write("".join(map(str, bits)) + "\n")
stop = first_bit + len(bits) * ui + 760.0

# Slicer outputs cross mid-supply about 45 ps after phi falls and reset 10 ps after phi rises.
# Each SR latch starts from a reset, away from its metastable point.
def slicer(half, decide):
    pos, neg = [(0.0, "0")], [(0.0, "{vdd}"), (20.0, "{vdd}"), (20.0 + ramp, "0")]
    for n, bit in enumerate(bits):
        if n % 2 != half:
            continue
        previous = bits[n - 1] if n > 0 else 0
        fire = decide(bit, previous)
        start = first_bit + n * ui + 46.0
        end = first_bit + n * ui + 86.0
        wave = pos if fire else neg
        wave += [(start, "0"), (start + ramp, "{vdd}"), (end, "{vdd}"), (end + ramp, "0")]
    return pwl(pos), pwl(neg)

high = lambda bit, previous: bit and previous
low = lambda bit, previous: bit or previous

extra = [
    f"Vphi_even phi_even_src 0 {clock(first_bit - 2 * period - ramp / 2, 75.0, period, stop)}",
    f"Vphi_odd phi_odd_src 0 {clock(first_bit - 2 * period + ui - ramp / 2, 75.0, period, stop)}",
    f"Vword clk_word_src 0 {clock(first_bit - 4 * period + 43.75 + 6.0 - 250.0 - ramp / 2, 250.0, 500.0, stop)}",
]
for name, half, decide in [("seh", 0, high), ("sel", 0, low), ("soh", 1, high), ("sol", 1, low)]:
    pos, neg = slicer(half, decide)
    extra += [f"V{name}_p {name}_p_src 0 {pos}", f"V{name}_n {name}_n_src 0 {neg}"]
lines = deck("decision_loop_clocked.sp", extra, stop)
lines += ["wrdata clocked.txt v(phi_even) v(phi_odd) v(clk_word) v(chosen_even) v(chosen_odd)"
          " v(decision_even) v(decision_odd) v(qe3) v(qe2) v(qe1) v(qe0) v(qo3) v(qo2) v(qo1) v(qo0)"
          " v(seh_p) v(seh_n)",
          'echo "clocked_end"', ".endc", ".end"]
open("clocked.sp", "w").write("\n".join(lines) + "\n")

# SETUP ARRAY
# One latch for each data arrival time, so the setup search is one transient, not a loop of runs.
arrivals = [x * 2.0 for x in range(-4, 9)]
close = 150.0
extra = [f"Vclk clk_src 0 {pwl([(0, '{vdd}'), (100 - ramp / 2, '{vdd}'), (100 + ramp / 2, '0'), (close - ramp / 2, '0'), (close + ramp / 2, '{vdd}')])}"]
probes = []
for sense, (old, new) in (("rise", ("{vdd}", "0")), ("fall", ("0", "{vdd}"))):
    for k, arrival in enumerate(arrivals):
        tag = f"{sense}{k}"
        edge = close - arrival
        extra += [
            f"Vd_{tag} d_src_{tag} 0 {pwl([(0, old), (edge - ramp / 2, old), (edge + ramp / 2, new)])}",
            f"Xd_{tag} d_src_{tag} d_{tag} vdd vss select_output",
            f"Xc_{tag} clk_src clk_{tag} vdd vss clock_driver",
            f"Xlatch_{tag} d_{tag} clk_{tag} q_{tag} qb_{tag} vdd vss decision_latch",
            f"Xload_{tag} q_{tag} vdd vss demux_input",
            f"Xclock_load_{tag} clk_{tag} vdd vss demux_clock",
            f"Cw_d_{tag} d_{tag} vss {{0.15f*cap_scale*wire_scale}}",
            f"Cw_clk_{tag} clk_{tag} vss {{2f*cap_scale*wire_scale}}",
        ]
        probes += [f"v(d_{tag})", f"v(q_{tag})"]
with open("arrivals.txt", "w") as f:
    f.write(" ".join(str(x) for x in arrivals) + "\n")
lines = deck("decision_loop_setup.sp", extra, 260.0)
lines += ["wrdata setup.txt v(clk_rise0) " + " ".join(probes), 'echo "setup_end"', ".endc", ".end"]
open("setup.sp", "w").write("\n".join(lines) + "\n")

# TRANSPARENT RING
lines = deck("decision_loop_ring.sp", [], 800.0)
lines += ["wrdata ring.txt v(ring_a_even) v(ring_a_odd) v(ring_a_chosen_even) v(ring_a_chosen_odd)"
          " v(ring_b_even) v(ring_b_odd) v(ring_b_chosen_even) v(ring_b_chosen_odd) v(forced_high) v(forced_low)",
          'echo "ring_end"', ".endc", ".end"]
open("ring.sp", "w").write("\n".join(lines) + "\n")
PY

# SIMULATIONS
for run in setup ring clocked; do
    if ! ngspice -b "$run.sp" > "$run.log" 2>&1; then
        echo "decision_loop: ngspice failed on $run" >&2
        exit 1
    fi
    if grep -q -i -e "aborted" -e "^error" -e "timestep too small" "$run.log" || ! grep -q "^${run}_end" "$run.log"; then
        echo "decision_loop: $run did not reach its end" >&2
        exit 1
    fi
done

# FIGURES
python3 - "$bench_dir/../flow/word_budget.tcl" <<'PY'
import os, re, sys

stops = [float(line.split()[1]) for line in open("stops.txt")]

def load(name, stop):
    rows = [line.split() for line in open(name) if line.strip()]
    if not rows:
        sys.exit(f"decision_loop: {name} is empty")
    time = [float(r[0]) * 1e12 for r in rows]
    if time[-1] < stop - 1.0:
        sys.exit(f"decision_loop: {name} ends at {time[-1]:.1f} ps, before {stop:.1f} ps")
    columns = [[float(r[k]) for r in rows] for k in range(1, len(rows[0]), 2)]
    return time, columns

def crossings(time, wave, level):
    found = []
    for k in range(1, len(time)):
        a, b = wave[k - 1] - level, wave[k] - level
        if (a < 0) != (b < 0):
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            found.append((t, 1 if b > a else -1))
    return found

def value(time, wave, at):
    for k in range(1, len(time)):
        if time[k] >= at:
            w = (at - time[k - 1]) / (time[k] - time[k - 1])
            return wave[k - 1] + w * (wave[k] - wave[k - 1])
    sys.exit("decision_loop: sample time beyond the end of the run")

def last_before(events, t):
    before = [e for e in events if e[0] < t]
    return before[-1] if before else None

def first_after(events, t):
    after = [e for e in events if e[0] > t]
    return after[0] if after else None

# WORD TIMING BUDGETS
# Constraints shared with the flow of the logic, never results of another testbench.
budget_file = sys.argv[1]
if not os.path.isfile(budget_file):
    sys.exit(f"decision_loop: no word timing budgets at {budget_file}")
budgets = {}
for line in open(budget_file):
    fields = line.split()
    if len(fields) >= 2 and fields[0] == "set":
        budgets.setdefault(fields[1], []).append(fields[2:])

def budget(name):
    found = budgets.get(name, [])
    if len(found) != 1 or len(found[0]) != 1 or not re.fullmatch(r"-?[0-9]+(\.[0-9]+)?", found[0][0]):
        sys.exit(f"decision_loop: {name} is missing, repeated or not a number in {budget_file}")
    return float(found[0][0])

setup_budget = budget("word_setup_budget")
hold_budget = budget("word_hold_budget")

vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
if vdd <= 0:
    sys.exit("decision_loop: SIGNOFF_VDD is not set")
mid = vdd / 2
errors = 0
figures = {}

# LATCH SETUP
time, columns = load("setup.txt", stops[1])
arrivals_set = [float(x) for x in open("arrivals.txt").read().split()]
close = [c for c in crossings(time, columns[0], mid) if c[1] < 0][0][0]
setup = {}
for s, sense in enumerate(("rise", "fall")):
    results = []
    for k in range(len(arrivals_set)):
        d, q = columns[1 + 2 * (s * len(arrivals_set) + k)], columns[2 + 2 * (s * len(arrivals_set) + k)]
        edge = [e for e in crossings(time, d, mid) if e[0] > 50.0]
        if len(edge) != 1:
            sys.exit(f"decision_loop: setup copy {sense}{k} has no clean data edge")
        captured = value(time, q, close + 90.0) > mid
        results.append((close - edge[0][0], captured == (sense == "rise")))
    results.sort()
    if not results[-1][1]:
        sys.exit(f"decision_loop: latch misses a {sense} edge even at the earliest arrival")
    passing = results[-1][0]
    for arrival, ok in reversed(results):
        if not ok:
            break
        passing = arrival
    setup[sense] = passing
figures["latch_setup_ps"] = max(setup.values())

# TRANSPARENT RING
time, columns = load("ring.txt", stops[2])
select_delay, d_to_q, hops = [], [], []
for ring in (0, 4):
    even, odd, chosen_even, chosen_odd = columns[ring:ring + 4]
    q = {"even": crossings(time, even, mid), "odd": crossings(time, odd, mid)}
    d = {"even": crossings(time, chosen_even, mid), "odd": crossings(time, chosen_odd, mid)}
    for half, other in (("even", "odd"), ("odd", "even")):
        late = [e for e in q[half] if e[0] > 250.0]
        if len(late) < 6:
            sys.exit("decision_loop: the transparent ring did not run")
        for t, _ in late:
            source = last_before(q[other], t)
            through = last_before(d[half], t)
            if source is None or through is None or through[0] < source[0]:
                sys.exit("decision_loop: ring edges out of order")
            hops.append(t - source[0])
            select_delay.append(through[0] - source[0])
            d_to_q.append(t - through[0])
figures["select_delay_ps"] = max(select_delay)
figures["latch_d_to_q_ps"] = max(d_to_q)
figures["loop_slack_ps"] = 62.5 - max(hops)
force_wrong = 0
force_wrong += value(time, columns[2], 95.0) > mid
force_wrong += value(time, columns[7], 95.0) > mid
force_wrong += value(time, columns[8], 790.0) < mid
force_wrong += value(time, columns[9], 790.0) > mid
errors += force_wrong
figures["force_errors"] = force_wrong

# CLOCKED HALVES
time, columns = load("clocked.txt", stops[0])
phi_even, phi_odd, word, chosen_even, chosen_odd, decision_even, decision_odd = columns[:7]
outputs = columns[7:15]
slicer_even = crossings(time, columns[15], mid) + crossings(time, columns[16], mid)
bits = [int(c) for c in open("bits.txt").read().strip()]
first_bit, ui = 250.0, 62.5
closes = {0: [c[0] for c in crossings(time, phi_even, mid) if c[1] < 0],
          1: [c[0] for c in crossings(time, phi_odd, mid) if c[1] < 0]}
chosen = {0: crossings(time, chosen_even, mid), 1: crossings(time, chosen_odd, mid)}
decision = {0: decision_even, 1: decision_odd}
capture, hold, latch_wrong = [], [], 0
for n, bit in enumerate(bits):
    half = n % 2
    nominal = first_bit + n * ui + 2 * ui
    near = [t for t in closes[half] if abs(t - nominal) < 30.0]
    if len(near) != 1:
        sys.exit(f"decision_loop: no closing edge found for bit {n}")
    t_close = near[0]
    latch_wrong += (value(time, decision[half], t_close + 20.0) > mid) != bool(bit)
    arrival = last_before(chosen[half], t_close)
    if arrival is not None and arrival[0] > t_close - 2 * ui:
        sense = "rise" if arrival[1] > 0 else "fall"
        capture.append(t_close - arrival[0] - setup[sense])
    after = first_after(chosen[half], t_close)
    if after is not None:
        hold.append(after[0] - t_close)
errors += latch_wrong
figures["latch_errors"] = latch_wrong
if len(capture) < 16:
    sys.exit("decision_loop: too few data edges at the latches")
figures["capture_slack_ps"] = min(capture)
rise_after = [t - last_before([(c, 0) for c in closes[0]], t)[0] for t, d in slicer_even if d > 0 and t > first_bit]
figures["slicer_delay_ps"] = max(rise_after)
figures["latch_hold_margin_ps"] = min(hold)

# WORD OUTPUTS
rises = [c[0] for c in crossings(time, word, mid) if c[1] > 0]
falls = [c[0] for c in crossings(time, word, mid) if c[1] < 0]
even_falls = closes[0]
phase = [(f - last_before([(t, 0) for t in even_falls], f)[0]) for f in falls if f > even_falls[0]]
figures["word_phase_ps"] = min(phase)
changes = sorted(e[0] for wave in outputs for e in crossings(time, wave, mid))
end_of_data = first_bit + len(bits) * ui
checked = [t for t in rises if first_bit + 700.0 < t < end_of_data + 700.0]
stable_before, stable_after = [], []
for t in checked:
    before = [c for c in changes if c < t]
    after = [c for c in changes if c > t]
    if before:
        stable_before.append(t - before[-1])
    if after:
        stable_after.append(after[0] - t)
if not stable_before or not stable_after:
    sys.exit("decision_loop: no output changes around the compared clk_word edges")
figures["word_stable_before_ps"] = min(stable_before)
figures["word_stable_after_ps"] = min(stable_after)
figures["word_setup_ps"] = min(stable_before) - setup_budget
figures["word_hold_ps"] = min(stable_after) - hold_budget

stream = {"even_first": [], "odd_first": []}
for t in checked:
    even = [value(time, outputs[3 - k], t) > mid for k in range(4)]
    odd = [value(time, outputs[7 - k], t) > mid for k in range(4)]
    for k in range(4):
        stream["even_first"] += [even[k], odd[k]]
        stream["odd_first"] += [odd[k], even[k]]
best = None
for order, received in stream.items():
    for offset in range(len(bits) - len(received) + 1):
        wrong = sum(r != bool(bits[offset + k]) for k, r in enumerate(received))
        if best is None or wrong < best[0]:
            best = (wrong, order, len(received))
if best is None or best[2] < 48:
    sys.exit("decision_loop: too few words to compare")
errors += best[0]
figures["word_errors"] = best[0]
figures["word_order_even_first"] = 1 if best[1] == "even_first" else 0
figures["bits_compared"] = best[2]
figures["bench_errors"] = errors

for name, number in figures.items():
    print(f"{name} = {number:.2f}" if isinstance(number, float) else f"{name} = {number}")
sys.exit(1 if errors else 0)
PY
