#!/usr/bin/env python3
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "front_end"
DECK = ROOT / "benches" / "front_end_shelf.sp"
WORK = ROOT / "build" / "test-front-end"

VDD = 0.7
UNIT = 2e3
R_SERIES, C_BYPASS = 1e3, 100e-15
C_LOAD = 4 * 1e-15 + 0.15e-15  # four gate stand-ins and the deck's wire on in
VREF_MID = VDD * 3 / 14
NAMES = ["shelf_dc_gain", "shelf_zero_ghz", "shelf_pole_ghz", "shelf_gain_8g", "shelf_current_ua",
         "cal_level_error_mv", "cal_code64_error_mv"]


# EXPECTED FIGURES
def expected(up_units, dac_top, dac_bottom):
    r_up, r_down = up_units * UNIT, 3 * UNIT
    r_shunt = r_up * r_down / (r_up + r_down)
    v_return = VDD * r_down / (r_up + r_down)
    gain = r_shunt / (R_SERIES + r_shunt)
    zero = 1 / (2 * math.pi * R_SERIES * C_BYPASS)
    pole = (R_SERIES + r_shunt) / (2 * math.pi * R_SERIES * r_shunt * (C_BYPASS + C_LOAD))
    gain_8g = abs(gain * (1 + 1j * 8e9 / zero) / (1 + 1j * 8e9 / pole))

    def out(v_in):
        return gain * v_in + (1 - gain) * v_return

    def cal_out(pad):
        return out(VREF_MID + 0.1 * (pad - VREF_MID))

    ref = VDD * dac_bottom / (dac_top + dac_bottom)
    errors = [cal_out(pad) - ref for pad in (0.0, 0.3)]
    worst = max(errors, key=abs)
    return {
        "shelf_dc_gain": gain, "shelf_zero_ghz": zero / 1e9, "shelf_pole_ghz": pole / 1e9,
        "shelf_gain_8g": gain_8g, "shelf_current_ua": 1e6 * (VDD - cal_out(VREF_MID)) / r_up,
        "cal_level_error_mv": 1e3 * (cal_out(0.0) - VREF_MID), "cal_code64_error_mv": 1e3 * worst,
    }


# RUN THE DECK ON STAND-INS
def run_deck(name, up_units, dac_top, dac_bottom, with_shelf=True):
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    stubs = (CASES / "shelf_stubs.sp").read_text()
    if not with_shelf:
        stubs = re.sub(r"\.subckt rx_shelf.*?\.ends\n", "", stubs, flags=re.S)
    (folder / "stubs.sp").write_text(stubs)
    (folder / "front_end_header.sp").write_text(
        f".param vdd={VDD} res_scale=1 cap_scale=1 wire_scale=1\n"
        f".param shelf_up={up_units} dac_top={dac_top} dac_bottom={dac_bottom}\n")
    (folder / "front_end_netlist.sp").write_text(".include stubs.sp\n")
    shutil.copy(CASES / "slicer_stub.sp", folder / "front_end_slicer.sp")
    shutil.copy(DECK, folder / DECK.name)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in NAMES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, "front_end_shelf_complete" in text


# CHECKS
sys.path.insert(0, str(ROOT / "tests" / "common"))
from checks import check, finish  # noqa: E402


def compare(case, figures, want):
    for name in NAMES:
        got = figures.get(name)
        if name.endswith("_mv"):
            ok = got is not None and abs(got - want[name]) < 0.01
        else:
            ok = got is not None and abs(got - want[name]) < 0.005 * abs(want[name])
        check(f"{case} {name}", ok, f"got {got}, expected {want[name]:.6g}")


# The code-64 divider sits below and then above both calibration levels, so the worst case is
# the line high in one case and the line low in the other.
for case, up, top, bottom in (("ratio_exact_ref_low", 11, 3827.586, 1000.0),
                              ("ratio_exact_ref_high", 11, 3516.129, 1000.0),
                              ("ratio_off_by_one_unit", 10, 3666.667, 1000.0)):
    figures, complete = run_deck(case, up, top, bottom)
    check(f"{case} reaches its end", complete)
    want = expected(up, top, bottom)
    compare(case, figures, want)

low = expected(11, 3827.586, 1000.0)["cal_code64_error_mv"]
high = expected(11, 3516.129, 1000.0)["cal_code64_error_mv"]
check("worst error is the line high in one case and low in the other", low > 5 and high < -5,
      f"{low:.3f} {high:.3f}")
level = expected(11, 3666.667, 1000.0)["cal_level_error_mv"]
off = expected(10, 3666.667, 1000.0)["cal_level_error_mv"]
check("the calibration level is read with the line low", level < -10, f"{level:.3f}")
check("a wrong shunt ratio shows as a calibration level error", abs(off - level) > 1,
      f"{off:.3f} against {level:.3f}")

figures, complete = run_deck("shelf_missing", 11, 3666.667, 1000.0, with_shelf=False)
check("missing shelf prints no figure", not figures, f"printed {sorted(figures)}")

finish()
