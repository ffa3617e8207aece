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

# EXCESS OVER THE NEEDED CODE
# Positive where the trained code lies beyond the needed one, whichever its sign.
check("excess.down_short", abs(link.excess(5, 5.28) + 0.28) < 1e-9, str(link.excess(5, 5.28)))
check("excess.down_beyond", abs(link.excess(6, 5.28) - 0.72) < 1e-9, str(link.excess(6, 5.28)))
check("excess.up_short", abs(link.excess(-9, -9.47) + 0.47) < 1e-9, str(link.excess(-9, -9.47)))
check("excess.up_beyond", abs(link.excess(-10, -9.47) - 0.53) < 1e-9, str(link.excess(-10, -9.47)))
check("excess.wrong_sign", abs(link.excess(-1, 0.25) + 1.25) < 1e-9, str(link.excess(-1, 0.25)))

# ONE SLICER FROM ITS RESIDUAL
# Code 5 leaves 1.25 mV, which code 5.5 takes up on the down side. Code -9 leaves +1 mV, so the
# trip point needs to come 1 mV down from -26 mV, at code -8.5, and -9 lies half a code beyond.
down = link.slicer_trim(5, 1.25, MOVES)
check("slicer.down", abs(down["needed"] - 5.5) < 1e-9 and down["transistor"] == 5 and down["difference"] == 0 and
      abs(down["excess"] + 0.5) < 1e-9, str(down))
up = link.slicer_trim(-9, 1.0, MOVES)
check("slicer.up", abs(up["needed"] + 8.5) < 1e-9 and up["transistor"] == -8 and up["difference"] == -1 and
      abs(up["excess"] - 0.5) < 1e-9, str(up))
check("slicer.garbled_residual", fails(lambda: link.slicer_trim(5, float("nan"), MOVES)))
check("slicer.outside_curve", fails(lambda: link.slicer_trim(32, 0.0, MOVES)))

# MEAN OF FOUR
trims = {key: {"excess": value} for key, value in zip(link.SLICERS, (0.5, -0.5, -0.25, -0.75))}
check("bias.mean", abs(link.trim_bias(trims) + 0.25) < 1e-9, str(link.trim_bias(trims)))
check("bias.missing_slicer", fails(lambda: link.trim_bias({key: trims[key] for key in link.SLICERS[:3]})))
check("bias.garbled", fails(lambda: link.trim_bias(dict(trims, ol={"excess": float("inf")}))))

# TRIMS ONE CODE OFF
# Every trim one code beyond in magnitude moves the mean by exactly +1, one code short by -1, with
# the needed codes of both signs and one below a code.
needed = {"eh": 5.28, "el": 0.6, "oh": 2.79, "ol": -9.47}
truncated = {key: link.toward_zero(value) for key, value in needed.items()}
base = link.trim_bias({key: {"excess": link.excess(truncated[key], needed[key])} for key in link.SLICERS})
beyond = link.trim_bias({key: {"excess": link.excess(truncated[key] + (1 if needed[key] >= 0 else -1), needed[key])}
                         for key in link.SLICERS})
short = link.trim_bias({key: {"excess": link.excess(truncated[key] - (1 if needed[key] >= 0 else -1), needed[key])}
                        for key in link.SLICERS})
check("bias.truncated", abs(base + (0.28 + 0.6 + 0.79 + 0.47) / 4) < 1e-9, str(base))
check("bias.one_beyond", abs(beyond - base - 1.0) < 1e-9, f"{beyond} against {base}")
check("bias.one_short", abs(short - base + 1.0) < 1e-9, f"{short} against {base}")

finish()
