#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import link  # noqa: E402

passed = failed = 0


def check(label, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {label}")
    else:
        failed += 1
        print(f"FAIL {label}: {detail}")


def fails(call):
    try:
        call()
    except SystemExit:
        return True
    return False


# TRIM CURVE
# Unequal tables down and up, so that a swap of the directions or of the sign shows.
PARAMS = {"trim_codes": [1, 2, 4, 8, 16, 31],
          "trim_down_mv": [2.5, 4.5, 7.0, 12.0, 22.0, 40.0],
          "trim_up_mv": [3.0, 5.0, 8.0, 14.0, 26.0, 50.0]}
check("move.zero", link.trim_move(PARAMS, 0) == 0.0)
check("move.down_measured", abs(link.trim_move(PARAMS, 8) - 12.0) < 1e-12, str(link.trim_move(PARAMS, 8)))
check("move.up_measured", abs(link.trim_move(PARAMS, -8) + 14.0) < 1e-12, str(link.trim_move(PARAMS, -8)))
check("move.down_between", abs(link.trim_move(PARAMS, 12) - 17.0) < 1e-12, str(link.trim_move(PARAMS, 12)))
check("move.up_between", abs(link.trim_move(PARAMS, -3) + 6.5) < 1e-12, str(link.trim_move(PARAMS, -3)))
check("move.ends", abs(link.trim_move(PARAMS, 31) - 40.0) < 1e-12 and abs(link.trim_move(PARAMS, -31) + 50.0) < 1e-12)
check("move.beyond", fails(lambda: link.trim_move(PARAMS, 32)))

# CODE FOR A MOVE
check("code.measured", abs(link.code_for_move(PARAMS, 12.0) - 8.0) < 1e-9, str(link.code_for_move(PARAMS, 12.0)))
check("code.between_down", abs(link.code_for_move(PARAMS, 8.25) - 5.0) < 1e-9, str(link.code_for_move(PARAMS, 8.25)))
check("code.between_up", abs(link.code_for_move(PARAMS, -15.5) + 9.0) < 1e-9, str(link.code_for_move(PARAMS, -15.5)))
check("code.fraction", abs(link.code_for_move(PARAMS, 1.25) - 0.5) < 1e-9 and
      abs(link.code_for_move(PARAMS, -1.5) + 0.5) < 1e-9, f"{link.code_for_move(PARAMS, 1.25)}")
check("code.beyond", link.code_for_move(PARAMS, 45.0) == 31.0 and link.code_for_move(PARAMS, -60.0) == -31.0)
flat = dict(PARAMS, trim_down_mv=[2.5, 4.5, 7.0, 7.0, 22.0, 40.0])
check("code.not_monotonic", fails(lambda: link.code_for_move(flat, 5.0)))

# OFFSET_CAL'S END CODE
# offset_cal keeps the last magnitude that leaves its first vote unchanged, so a code of 5.7 ends
# on 5 and one of -5.7 on -5.
check("truncate.positive", link.toward_zero(5.7) == 5 and link.toward_zero(5.0) == 5)
check("truncate.negative", link.toward_zero(-5.7) == -5 and link.toward_zero(-0.3) == 0)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
