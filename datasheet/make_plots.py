"""The datasheet's plots, drawn from the folders of a sign-off run for make_datasheet.py."""
import re
import shutil
import subprocess
from pathlib import Path

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
except ImportError as error:
    raise SystemExit(f"plots: {error}; the datasheet's plots need matplotlib and numpy "
                     "(apt-get install python3-matplotlib, as .ci/run does)")

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"
UI = 62.5e-12
CORNER = "ss_hot"


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def columns(path):
    with open(need(path)) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise PlotError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, i] for i, name in enumerate(names)}


def tool(argv):
    result = subprocess.run([str(arg) for arg in argv], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{Path(argv[0]).name} failed: {result.stderr.strip()[-300:]}")
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


# CHANNEL
def channel(run, out):
    column = columns(run / "spec" / "channel" / "tt" / "channel_trace.txt")
    ghz = column["frequency"] / 1e9
    band = ghz <= 20.0
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    axis.plot(ghz[band], column["s21"][band], label="insertion loss (S21)", color="tab:blue")
    axis.plot(ghz[band], column["fext0"][band], label="FEXT, one aggressor", color="tab:red")
    axis.axvline(8.0, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# TRANSISTOR EYE
def lane_eye(run, out):
    column = columns(run / "spec" / "lane" / CORNER / "lane.txt")
    time, data, phi = column["time"], column["v(xlane.in)"], column["v(lane_clk0)"]
    level = 0.5 * phi.max()
    falling = np.nonzero((phi[:-1] > level) & (phi[1:] <= level))[0] + 1
    edges = [time[i] for i in falling if time[i] > 2e-9]
    if len(edges) < 8:
        raise PlotError(f"lane.txt at {CORNER} holds {len(edges)} sampling edges")
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    for edge in edges:
        span = (time >= edge - UI) & (time <= edge + UI)
        axis.plot((time[span] - edge) * 1e12, data[span] * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)
    axis.axvline(0, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time from the even sample clock's falling edge (ps)")
    axis.set_ylabel("slicer input (mV)")
    axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return len(edges)


# STATISTICAL EYE AND BATHTUB
def model_eye(run, work, out):
    params = need(run / "spec" / "model" / CORNER / "params.txt")
    contour, bathtub = work / "contour.txt", work / "bathtub.txt"
    found = tool([BIN / "babrx-model", "eye", params, "--contour", contour, "--bathtub", bathtub])
    contour, bathtub = columns(contour), columns(bathtub)
    figure, (eye, tub) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=90)
    time = contour["offset_ps"]
    for previous, colour in (("one", "tab:blue"), ("zero", "tab:orange")):
        upper = contour[f"one_after_{previous}_mv"]
        lower = contour[f"zero_after_{previous}_mv"]
        eye.plot(time, upper, color=colour, label=f"previous bit {1 if previous == 'one' else 0}")
        eye.plot(time, lower, color=colour)
        eye.fill_between(time, lower, upper, where=upper > lower, color=colour, alpha=0.15)
    eye.axvline(0, color="0.4", linewidth=0.8, linestyle=":")
    eye.set_xlabel("time from the sampling instant (ps)")
    eye.set_ylabel("slicer input (mV)")
    eye.grid(True, linewidth=0.4)
    eye.legend(loc="lower left", fontsize=7)
    tub.plot(bathtub["offset_ps"], bathtub["log10_ber"], color="tab:blue")
    tub.axhline(-15, color="tab:red", linewidth=0.8, linestyle="--")
    tub.set_ylim(-20, 0)
    tub.set_xlabel("time from the sampling instant (ps)")
    tub.set_ylabel("log10 BER")
    tub.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return found


# TRAINING
def training(run, work, eye, out):
    params = need(run / "spec" / "model" / CORNER / "params.txt")
    trace = work / "trace.txt"
    tool([BIN / "babrx-train", params, "--delay-code", eye["delay_code"], "--skew-code", eye["skew_code"],
          "--aggressor-phase", eye["worst_aggressor_phase_ps"], "--trace", trace])
    column = columns(trace)
    rows = column["lane"] == 0
    if not rows.any():
        raise PlotError("the training trace has no rows of lane 0")
    time_us = column["time_ns"][rows] / 1e3
    figure, (threshold, trim) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=90, sharex=True)
    for slicer in ("eh", "el", "oh", "ol"):
        threshold.step(time_us, column[f"threshold_{slicer}"][rows], where="post", label=slicer)
        trim.step(time_us, column[f"trim_{slicer}"][rows], where="post", label=slicer)
    threshold.set_ylabel("threshold code")
    trim.set_ylabel("trim code")
    trim.set_xlabel("link time (us)")
    for axis in (threshold, trim):
        axis.grid(True, linewidth=0.4)
        axis.legend(loc="upper right", fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# WIRE LOAD
def wireload(study, out):
    """Margins at 1x and 2x of each row with a unit that the study holds at its corners."""
    rows = []
    for row in study:
        if not row["unit"] or not row["margin_once"] or not row["margin_twice"]:
            continue
        try:
            rows.append((row["name"], row["corner"], row["unit"], float(row["margin_once"]),
                         float(row["margin_twice"])))
        except ValueError:
            raise PlotError(f"doc/wireload.md: unreadable margins of {row['name']} at {row['corner']}")
    if not rows:
        raise PlotError("doc/wireload.md holds no held row with margins")
    labels = [f"{name} {corner} ({unit})" for name, corner, unit, _, _ in rows]
    place = np.arange(len(rows))
    figure, axis = plt.subplots(figsize=(6.0, 0.28 * len(rows) + 1.0), dpi=90)
    axis.barh(place - 0.2, [row[3] for row in rows], height=0.4, color="0.6", label="wire load 1x")
    axis.barh(place + 0.2, [row[4] for row in rows], height=0.4, color="tab:blue", label="wire load 2x")
    axis.axvline(0, color="tab:red", linewidth=0.8)
    axis.set_xscale("symlog", linthresh=1.0)
    axis.set_yticks(place, labels, fontsize=6)
    axis.invert_yaxis()
    axis.set_xlabel("margin to the limit, in the row's unit")
    axis.grid(True, axis="x", linewidth=0.4)
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def draw(run, plots, study):
    """Every plot into the folder plots, as (file, caption, run that made it)."""
    work = ROOT / "build" / "datasheet" / "work"
    work.mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)

    made = []
    channel(run, plots / "channel_loss.png")
    made.append(("channel_loss.png", "Insertion loss and far-end crosstalk of the package trace between 50 ohm "
                 "ports (schematic, ngspice on the trace model, bench channel at tt).", "signoff"))
    edges = lane_eye(run, plots / f"lane_eye_{CORNER}.png")
    made.append((f"lane_eye_{CORNER}.png", f"Slicer input of the transistor lane at {CORNER}, cut at "
                 f"{edges} falling edges of phi_even, both aggressors switching (schematic, bench lane).", "signoff"))
    eye = model_eye(run, work, plots / f"model_eye_{CORNER}.png")
    made.append((f"model_eye_{CORNER}.png", f"1e-15 contours and bathtub of the worst lane and half at "
                 f"{CORNER}, eye height {float(eye['eye_height_mv']):.1f} mV (model on the parameters of bench "
                 f"model at {CORNER}, an estimate with 0.6 ps rms RJ and 2 mV rms noise).", "signoff"))
    training(run, work, eye, plots / f"training_{CORNER}.png")
    made.append((f"training_{CORNER}.png", f"Lane 0's threshold and trim codes while the logic trains "
                 f"16 lanes at {CORNER} (RTL in Verilator around the model on the parameters of bench model).",
                 "signoff"))
    wireload(study, plots / "wireload_margins.png")
    made.append(("wireload_margins.png", "Margin left with the wire loads doubled, of each row held at the "
                 "corners of the study (schematic and model, as under Wire load).", "wireload"))
    for name, caption in (("routed_top.png", "The routed logic, 16 hardened lanes around regs"),
                          ("routed_top-detail.png", "The middle of the routed logic")):
        shutil.copyfile(need(run / "spec" / "flow" / "tt" / name), plots / f"flow_{name.replace('-detail', '_middle')}")
        made.append((f"flow_{name.replace('-detail', '_middle')}", f"{caption} (OpenROAD, bench flow, drawn by "
                     "flow/image.py).", "signoff"))
    return made
