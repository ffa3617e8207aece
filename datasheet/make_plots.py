"""The datasheet's plots, drawn from the folders of a sign-off run for make_datasheet.py."""
import shutil

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
except ImportError as error:
    raise SystemExit(f"plots: {error}; the datasheet's plots need matplotlib and numpy "
                     "(apt-get install python3-matplotlib, as .ci/run does)")

UI = 62.5e-12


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
def lane_eye(run, corner, out):
    column = columns(run / "spec" / "lane" / corner / "lane.txt")
    time, data, phi = column["time"], column["v(xlane.in)"], column["v(lane_clk0)"]
    level = 0.5 * phi.max()
    falling = np.nonzero((phi[:-1] > level) & (phi[1:] <= level))[0] + 1
    edges = [time[i] for i in falling if time[i] > 2e-9]
    if len(edges) < 8:
        raise PlotError(f"lane.txt at {corner} holds {len(edges)} sampling edges")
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
def model_eye(data, out):
    contour = {name: np.asarray(values) for name, values in data["contour"].items()}
    bathtub = {name: np.asarray(values) for name, values in data["bathtub"].items()}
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


# TRAINING
def training(data, out):
    lane = {name: np.asarray(values) for name, values in data["lane0"].items()}
    time_us = lane["time_ns"] / 1e3
    figure, (threshold, trim) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=90, sharex=True)
    for slicer in ("eh", "el", "oh", "ol"):
        threshold.step(time_us, lane[f"threshold_{slicer}"], where="post", label=slicer)
        trim.step(time_us, lane[f"trim_{slicer}"], where="post", label=slicer)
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


def draw(run, plots, corner, study, eye, training_data):
    """Every plot into the folder plots, as (file, caption, run that made it). The model eye and the
    training come with their captions from the run's files that make_datasheet read."""
    plots.mkdir(parents=True, exist_ok=True)

    made = []
    channel(run, plots / "channel_loss.png")
    made.append(("channel_loss.png", "Insertion loss and far-end crosstalk of the package trace between 50 ohm "
                 "ports (schematic, ngspice on the trace model, bench channel at tt).", "signoff"))
    edges = lane_eye(run, corner, plots / f"lane_eye_{corner}.png")
    made.append((f"lane_eye_{corner}.png", f"Slicer input of the transistor lane at {corner}, cut at "
                 f"{edges} falling edges of phi_even, both aggressors switching (schematic, bench lane).", "signoff"))
    model_eye(eye, plots / f"model_eye_{corner}.png")
    made.append((f"model_eye_{corner}.png", eye["caption"], "signoff"))
    training(training_data, plots / f"training_{corner}.png")
    made.append((f"training_{corner}.png", training_data["caption"], "signoff"))
    wireload(study, plots / "wireload_margins.png")
    made.append(("wireload_margins.png", "Margin left with the wire loads doubled, of each row held at the "
                 "corners of the study (schematic and model, as under Wire load).", "wireload"))
    for name, caption in (("routed_top.png", "The routed logic, 16 hardened lanes around regs"),
                          ("routed_top-detail.png", "The middle of the routed logic")):
        shutil.copyfile(need(run / "spec" / "flow" / "tt" / name), plots / f"flow_{name.replace('-detail', '_middle')}")
        made.append((f"flow_{name.replace('-detail', '_middle')}", f"{caption} (OpenROAD, bench flow, drawn by "
                     "flow/image.py).", "signoff"))
    return made
