#!/usr/bin/env python3
import math
import sys

UI = 62.5
STEP = 1.0
PEAK = 300.0
EDGE_START = 50.0
EDGE_SAMPLES = 2100
FEXT_START = 150.0
FEXT_SAMPLES = 1001
FEXT_PEAK = 264.0
FEXT_HEIGHT = 14.5
FEXT_WIDTH = 14.0
FEXT_TAIL = 80.0

CURSORS = {-2: 1.0, -1: 5.0, 0: 175.0, 1: 32.0, 2: 12.7, 3: 7.2, 4: 4.7, 5: 3.3, 6: 2.5, 7: 2.0, 8: 1.6}
for k in range(9, 25):
    CURSORS[k] = round(1.6 * 0.8 ** (k - 8), 4)
TRIM_CODES = [1, 2, 4, 8, 16, 31]
LANE_SKEW = [0.0, 0.8, 1.6, 2.3, 2.9, 3.4, 3.8, 4.1, 4.3, 4.1, 3.8, 3.4, 2.9, 2.3, 1.6, 0.8]


# PULSE
def monotone_cubic(xs, ys):
    # Fritsch-Carlson slopes, so the pulse never rings between its cursors.
    n = len(xs)
    d = [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(n - 1)]
    m = [d[0]] + [0.0 if d[i - 1] * d[i] <= 0 else (d[i - 1] + d[i]) / 2 for i in range(1, n - 1)] + [d[-1]]
    for i in range(n - 1):
        if d[i] == 0:
            m[i] = m[i + 1] = 0.0
            continue
        a, b = m[i] / d[i], m[i + 1] / d[i]
        if a * a + b * b > 9:
            t = 3 / math.sqrt(a * a + b * b)
            m[i], m[i + 1] = t * a * d[i], t * b * d[i]

    def value(x):
        if x <= xs[0] or x >= xs[-1]:
            return 0.0
        i = max(j for j in range(n - 1) if xs[j] <= x)
        h = xs[i + 1] - xs[i]
        s = (x - xs[i]) / h
        return ((2 * s ** 3 - 3 * s ** 2 + 1) * ys[i] + (s ** 3 - 2 * s ** 2 + s) * h * m[i]
                + (-2 * s ** 3 + 3 * s ** 2) * ys[i + 1] + (s ** 3 - s ** 2) * h * m[i + 1])

    return value


def rise():
    # The level of a run of ones at whole UIs from its first main cursor is the sum of the cursors
    # so far, so an isolated one has exactly the stated cursors and the run settles at their sum.
    ks = list(range(-4, 27))
    levels = [sum(CURSORS.get(j, 0.0) for j in range(-4, k + 1)) for k in ks]
    value = monotone_cubic([PEAK + k * UI for k in ks], levels)
    return lambda t: levels[-1] if t >= PEAK + ks[-1] * UI else value(t)


# CROSSTALK
def fext(t):
    # A main lobe and a later lobe of opposite sign and equal area, so the net area is zero.
    main = FEXT_HEIGHT * math.exp(-0.5 * ((t - FEXT_PEAK) / FEXT_WIDTH) ** 2)
    area = FEXT_HEIGHT * FEXT_WIDTH * math.sqrt(2 * math.pi)
    u = t - (FEXT_PEAK - 10.0)
    tail = area * u / FEXT_TAIL ** 2 * math.exp(-u / FEXT_TAIL) if u > 0 else 0.0
    return main - tail


def row(key, values):
    return f"{key} = " + " ".join(f"{v:.4f}" for v in values)


# TRIM
def trim_moves(full):
    # Linear from 2 mV at magnitude 1 to the full range at 31. Enough digits are written that the
    # model's interpolation between the codes stays on that line.
    return " ".join(f"{2.0 + (full - 2.0) * (code - 1) / 30:.12g}" for code in TRIM_CODES)


def main():
    step = rise()
    even = [step(EDGE_START + i * STEP) for i in range(EDGE_SAMPLES)]
    odd = [step(EDGE_START + i * STEP - UI) for i in range(EDGE_SAMPLES)]
    crosstalk = [fext(FEXT_START + i * STEP) for i in range(FEXT_SAMPLES)]
    clock_even = [(9.8 + 0.55 * code) % (2 * UI) for code in range(128)]
    clock_odd = [(e + UI + 1.0) % (2 * UI) for e in clock_even]
    cursor_text = ", ".join(f"{k}: {v:g}" for k, v in sorted(CURSORS.items()) if k <= 8)

    lines = [
        "# Synthetic model parameters for tests and for the logic testbench until a testbench writes the real",
        "# file. Made by tests/cases/model/make_synthetic.py, not by any simulation.",
        f"# Victim cursors in mV by UI from the main cursor ({cursor_text}), then",
        "# 0.8 a UI down to h24. The rise is their running sum joined by a monotone cubic, the fall its",
        "# negative, and the main cursor of even bit 0 is at 300 ps.",
        f"# Crosstalk of each aggressor: {FEXT_HEIGHT} mV peak {FEXT_PEAK:g} ps after its edge, and a later",
        "# lobe of opposite sign with no net area. Linear threshold DAC, linear delay line.",
        "corner = synthetic",
        "vdd_v = 0.7",
        f"ui_ps = {UI}",
        f"step_ps = {STEP}",
        "base_mv = 0.0",
        f"high_mv = {sum(CURSORS.values()):.4f}",
        f"edge_start_ps = {EDGE_START}",
        row("rise_even_mv", even),
        row("rise_odd_mv", odd),
        row("fall_even_mv", [-v for v in even]),
        row("fall_odd_mv", [-v for v in odd]),
        f"fext_start_ps = {FEXT_START}",
        row("fext0_mv", crosstalk),
        row("fext2_mv", crosstalk),
        "vref_mid_mv = 150.0",
        "vref_hi_mv = 300.0",
        "cal_level_mv = 150.0",
        row("dac_mv", [300.0 * code / 128 for code in range(128)]),
        "dac_tau_ns = 8.0",
        "slicer_offset_mv = 1.0",
        "trim_codes = " + " ".join(str(code) for code in TRIM_CODES),
        "trim_up_mv = " + trim_moves(62.0),
        "trim_down_mv = " + trim_moves(60.0),
        "aperture_ps = 5.0",
        "clk_to_q_ps = 40.0",
        row("clock_even_ps", clock_even),
        row("clock_odd_ps", clock_odd),
        row("skew_ps", [1.0 * (code - 8) for code in range(16)]),
        row("lane_skew_ps", LANE_SKEW),
        "duty_error_ps = 1.0",
        "duty_per_mv_ps = 0.125",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
