#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import link  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "common"))
from checks import check, finish  # noqa: E402


def fails(call):
    try:
        call()
    except SystemExit:
        return True
    return False


# CODE FOR A MOVE
# Moves of a curve with unequal sides, 2.5 mV a code down and 3 mV a code up to magnitude 8, then
# 1 and 2 mV a code, so that a swap of the sides or of the sign shows.
MOVES = {code: (2.5 * min(code, 8) + 1.0 * max(code - 8, 0)) if code >= 0 else
         -(3.0 * min(-code, 8) + 2.0 * max(-code - 8, 0)) for code in range(-31, 32)}
check("code.measured", abs(link.code_for_move(MOVES, 20.0) - 8.0) < 1e-9, str(link.code_for_move(MOVES, 20.0)))
check("code.between_down", abs(link.code_for_move(MOVES, 12.5) - 5.0) < 1e-9 and
      abs(link.code_for_move(MOVES, 13.75) - 5.5) < 1e-9, str(link.code_for_move(MOVES, 13.75)))
check("code.between_up", abs(link.code_for_move(MOVES, -27.0) + 9.5) < 1e-9, str(link.code_for_move(MOVES, -27.0)))
check("code.fraction", abs(link.code_for_move(MOVES, 1.25) - 0.5) < 1e-9 and
      abs(link.code_for_move(MOVES, -1.5) + 0.5) < 1e-9, f"{link.code_for_move(MOVES, 1.25)}")
check("code.beyond", link.code_for_move(MOVES, 45.0) == 31.0 and link.code_for_move(MOVES, -70.0) == -31.0)
flat = dict(MOVES)
flat[5] = flat[4]
check("code.not_monotonic", fails(lambda: link.code_for_move(flat, 5.0)))
short = {code: move for code, move in MOVES.items() if code != 17}
check("code.missing_code", fails(lambda: link.code_for_move(short, 5.0)))

# OFFSET_CAL'S END CODE
# offset_cal keeps the last magnitude that leaves its first vote unchanged, so a code of 5.7 ends
# on 5 and one of -5.7 on -5.
check("truncate.positive", link.toward_zero(5.7) == 5 and link.toward_zero(5.0) == 5)
check("truncate.negative", link.toward_zero(-5.7) == -5 and link.toward_zero(-0.3) == 0)

finish()
