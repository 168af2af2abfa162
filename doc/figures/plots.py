"""Writes the datasheet plots transfer_inl.png, settling.png, loop.png, noise.png and
startup.png from the swing, loop, noise and startup runs of signoff run signoff/row.toml
(build/signoff/row/spec) and from the noise and power record doc/records/noise_power.csv."""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator
import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
runs = os.path.join(root, "build", "signoff", "row", "spec")
record = os.path.join(root, "doc", "records", "noise_power.csv")
corners = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
colors = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3", "sf_cold": "C2", "fs_cold": "C4"}
pixels = 8
full_scale = 0.8
settle_limit_mv = 5.0
noise_limit_e = 400.0
power_limit_uw = 0.3
startup_limit_pct = 1.0

plt.rcParams.update({
    "font.size": 8,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "legend.fontsize": 7,
    "legend.frameon": False,
    "savefig.dpi": 100,
})


class InputError(Exception):
    pass


def fail(message):
    sys.exit(f"plots.py: {message}")


def relative(path):
    inside = os.path.commonpath([os.path.abspath(path), root]) == root
    return os.path.relpath(path, root) if inside else path


def need(path, remedy="run signoff run signoff/row.toml"):
    if not os.path.isfile(path):
        raise InputError(f"{relative(path)} is missing; {remedy}")
    return path


def finite(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{relative(path)} line {number}: not a number: \"{text}\"")
    if not math.isfinite(value):
        raise InputError(f"{relative(path)} line {number}: not finite: \"{text}\"")
    return value


# wrdata tables, read as measure::read_table reads them

def read_table(path):
    names = None
    rows = []
    with open(need(path)) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if names is None:
                try:
                    float(fields[0])
                except ValueError:
                    names = column_names(path, fields)
                    width = len(fields)
                    continue
                raise InputError(f"{relative(path)} line {number}: expected a header of column names, found numbers")
            if len(fields) != width:
                raise InputError(f"{relative(path)} line {number}: {len(fields)} fields, the header has {width}")
            rows.append([finite(path, number, field) for field in fields])
    if names is None:
        raise InputError(f"{relative(path)} is empty")
    if not rows:
        raise InputError(f"{relative(path)} has a header but no data")
    data = np.array(rows)
    return {"path": path, "columns": {name: data[:, index] for index, name in enumerate(names)}}


def column_names(path, fields):
    # ngspice writes a complex vector as two adjacent columns of the same name
    names = []
    index = 0
    while index < len(fields):
        name = fields[index]
        if index + 1 < len(fields) and fields[index + 1] == name:
            names += [name + ".re", name + ".im"]
            index += 2
        else:
            names.append(name)
            index += 1
    if len(set(names)) != len(names):
        raise InputError(f"{relative(path)}: a column name appears more than once")
    return names


def column(table, name):
    if name not in table["columns"]:
        raise InputError(f"{relative(table['path'])} has no column \"{name}\" (columns: {' '.join(table['columns'])})")
    return table["columns"][name]


def post_figures(folder):
    path = need(os.path.join(folder, "post.log"))
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = finite(path, number, match.group(2))
    return figures


def post_figure(folder, name):
    figures = post_figures(folder)
    if name not in figures:
        raise InputError(f"{relative(os.path.join(folder, 'post.log'))} has no figure {name}")
    return figures[name]


def agree(folder, name, value):
    # the post prints six digits, so a larger difference means the definitions have parted
    printed = post_figure(folder, name)
    if abs(value - printed) > 2e-5 * max(abs(printed), 1e-9):
        raise InputError(f"{name} recomputed as {value:.6g} but {relative(folder)}/post.log gives {printed:.6g}")


# run folders

def run_folder(bench, corner):
    folder = os.path.join(runs, bench, corner)
    if not os.path.isdir(folder):
        raise InputError(f"{relative(folder)} is missing; run signoff run signoff/row.toml")
    return folder


def conditions(folder):
    path = need(os.path.join(folder, "run.sp"))
    with open(path) as handle:
        first = handle.readline().strip()
    match = re.match(r"^\* run at \w+, (.+)$", first)
    if not match:
        raise InputError(f"{relative(path)} does not begin with the corner's conditions")
    return match.group(1)


def netlist(folder):
    path = need(os.path.join(folder, "cells.spice"))
    states = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\* (\w+), (.+)$", line.strip())
            if match:
                states[match.group(1)] = "extracted" in match.group(2)
    if not states:
        raise InputError(f"{relative(path)} names none of its cells")
    kind = "row" if "sbdi_row" in states else "leaves"
    if all(states.values()):
        return f"extracted {kind}"
    if not any(states.values()):
        return f"schematic {kind}"
    return "partly extracted leaves"


def footnote(figure, folders, shown, extra=""):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise InputError(f"the runs of one figure mix netlists ({', '.join(sorted(kinds))})")
    text = f"{kinds.pop().capitalize()}, sign-off run."
    if shown:
        # the folders of the corners shown come in the same order as the corners
        if len(folders) != len(shown):
            raise InputError(f"{len(shown)} corners shown for {len(folders)} runs")
        places = {corner: conditions(folder) for corner, folder in zip(shown, folders)}
        text += " " + "; ".join(f"{corner} at {places[corner]}" for corner in shown) + "."
    text += extra
    figure.text(0.01, 0.01, text, fontsize=6, color="0.3", ha="left", va="bottom", wrap=True)


def spice_number(text):
    match = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$", text.lower())
    if not match:
        raise ValueError(text)
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def deck_parameter(folder, name):
    path = need(os.path.join(folder, "run.sp"))
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                match = re.search(rf"\b{name}=(\S+)", line)
                if match:
                    try:
                        return spice_number(match.group(1))
                    except ValueError:
                        raise InputError(f"{relative(path)}: {name}={match.group(1)} is not a number")
    raise InputError(f"{relative(path)} sets no parameter {name}")


def save(figure, name):
    figure.savefig(os.path.join(here, name))
    plt.close(figure)
    print(f"{name} written")


# straight lines, as measure::Fit, measure::linear_swing and measure::inl_pct

def fit(xs, ys):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    dx = xs - xs.mean()
    sxx = float(np.sum(dx * dx))
    if sxx == 0:
        raise InputError("a straight-line fit needs at least 2 distinct x values")
    slope = float(np.sum(dx * (ys - ys.mean()))) / sxx
    return slope, float(ys.mean()) - slope * float(xs.mean())


def max_residual(xs, ys):
    slope, intercept = fit(xs, ys)
    return float(np.max(np.abs(np.asarray(ys) - (slope * np.asarray(xs) + intercept))))


def linear_swing(xs, ys, limit_pct):
    if len(xs) < 3:
        raise InputError("the linear swing needs at least 3 reads")
    order = sorted(range(len(xs)), key=lambda index: xs[index])
    xs = [float(xs[index]) for index in order]
    ys = [float(ys[index]) for index in order]
    if len(set(xs)) != len(xs):
        raise InputError("a read instant appears more than once")
    dark = ys[0]
    best = abs(ys[1] - dark)
    for last in range(2, len(xs)):
        swing = abs(ys[last] - dark)
        if max_residual(xs[:last + 1], ys[:last + 1]) > limit_pct / 100.0 * swing:
            break
        best = max(best, swing)
    return best


def first_span(instants, sample, span):
    # the reads up to the first one beyond the span from the dark level
    dark = sample[0]
    count = 0
    for value in sample:
        if abs(value - dark) > span:
            break
        count += 1
    if count < 2:
        raise InputError(f"fewer than 2 reads lie within {span} V of the dark level")
    return np.asarray(instants[:count]), np.asarray(sample[:count])


def swing_run(corner):
    folder = run_folder("swing", corner)
    table = read_table(os.path.join(folder, "swing.txt"))
    instants = column(table, "release")
    result = {"folder": folder, "instants": instants,
              "photocurrent": deck_parameter(folder, "photocurrent"), "columns": []}
    for index in range(pixels):
        before = column(table, f"col{index}_450")
        sample = column(table, f"col{index}_500")
        after = column(table, f"col{index}_550")
        xs, ys = first_span(instants, sample, full_scale)
        result["columns"].append({
            "before": before,
            "sample": sample,
            "after": after,
            "swing": linear_swing(instants, sample, 1.0),
            "inl": 100.0 * max_residual(xs, ys) / full_scale,
        })
    inls = [entry["inl"] for entry in result["columns"]]
    result["worst"] = int(np.argmax(inls))
    result["inl"] = max(inls)
    result["swing"] = min(entry["swing"] for entry in result["columns"])
    late = [np.max(1000.0 * np.abs(entry["after"] - entry["sample"])) for entry in result["columns"]]
    early = [np.max(1000.0 * np.abs(entry["sample"] - entry["before"])) for entry in result["columns"]]
    agree(folder, "inl_pct", result["inl"])
    agree(folder, "linear_swing_v", result["swing"])
    agree(folder, "settle_mv", max(late))
    agree(folder, "settle_early_mv", max(early))
    return result


# transfer and INL

def transfer_figure(swing):
    worst = max(corners, key=lambda corner: swing[corner]["inl"])
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner in shown:
        run = swing[corner]
        entry = run["columns"][run["worst"]]
        charge = 1e15 * run["photocurrent"] * (run["instants"] - run["instants"][0])
        signal = entry["sample"][0] - entry["sample"]
        label = f"{corner}, column {run['worst']}"
        top.plot(charge, signal, "o", markersize=2.5, color=colors[corner], label=label)
        xs, ys = first_span(charge, signal, full_scale)
        slope, intercept = fit(xs, ys)
        top.plot(xs, slope * xs + intercept, "-", linewidth=0.8, color=colors[corner])
        residual = 100.0 * (ys - (slope * xs + intercept)) / full_scale
        bottom.plot(xs, residual, "o-", markersize=2.5, linewidth=0.8, color=colors[corner],
                    label=f"{corner}, INL {run['inl']:.2f} %")
    top.axhline(full_scale, color="0.4", linestyle=":", linewidth=0.8)
    top.set_ylabel("column signal (V)")
    top.legend(loc="upper left")
    bottom.axhline(0.0, color="0.4", linewidth=0.6)
    bottom.set_xlabel("charge integrated since the dark read (fC)")
    bottom.set_ylabel("INL (% of 0.8 V)")
    bottom.legend(loc="lower right", ncol=2)
    run = swing["tt"]
    footnote(figure, [swing[corner]["folder"] for corner in shown], shown,
             f" {1e9 * run['photocurrent']:g} nA, sample 500 ns after release,"
             f" the worst column of each corner, fit over the first 0.8 V.")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.97, bottom=0.22, hspace=0.08)
    save(figure, "transfer_inl.png")
    return worst


# settling

def settling_figure(swing):
    figure, (late_axis, early_axis) = plt.subplots(1, 2, figsize=(5, 3.2), sharey=True)
    for corner in corners:
        run = swing[corner]
        levels, late, early = [], [], []
        for entry in run["columns"]:
            levels.append(np.abs(entry["sample"] - entry["sample"][0]))
            late.append(1000.0 * np.abs(entry["after"] - entry["sample"]))
            early.append(1000.0 * np.abs(entry["sample"] - entry["before"]))
        levels = np.concatenate(levels)
        late_axis.plot(levels, np.concatenate(late), "o", markersize=1.5, color=colors[corner], label=corner)
        early_axis.plot(levels, np.concatenate(early), "o", markersize=1.5, color=colors[corner], label=corner)
    for axis, title in ((late_axis, "500 to 550 ns"), (early_axis, "450 to 500 ns")):
        axis.axhline(settle_limit_mv, color="k", linestyle="--", linewidth=0.8)
        axis.text(0.02, settle_limit_mv, "limit", va="bottom", fontsize=7)
        axis.set_ylim(0.0, 1.15 * settle_limit_mv)
        axis.set_xlabel("signal level (V)")
        axis.text(0.98, 0.93, title, transform=axis.transAxes, ha="right", fontsize=7)
    late_axis.set_ylabel("move of the sample (mV)")
    late_axis.legend(loc="center left", markerscale=2.5)
    footnote(figure, [swing[corner]["folder"] for corner in corners], [],
             f" Every corner ({', '.join(corners)}), all eight columns and reads.")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.97, bottom=0.22, wspace=0.08)
    save(figure, "settling.png")


# loop gain, as measure::tian and measure::phase_margin

def loop_gain(folder, point):
    voltage = read_table(os.path.join(folder, f"loop_single_{point}_voltage.txt"))
    current = read_table(os.path.join(folder, f"loop_single_{point}_current.txt"))
    frequencies = column(voltage, "frequency")
    if len(column(current, "frequency")) != len(frequencies) or np.any(column(current, "frequency") != frequencies):
        raise InputError(f"the two probe runs of point {point} in {relative(folder)} differ in frequency")
    v1 = column(voltage, "v(gate0).re") + 1j * column(voltage, "v(gate0).im")
    i1 = column(voltage, "i(vprobe0).re") + 1j * column(voltage, "i(vprobe0).im")
    v2 = column(current, "v(gate0).re") + 1j * column(current, "v(gate0).im")
    i2 = column(current, "i(vprobe0).re") + 1j * column(current, "i(vprobe0).im")
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1.0):
        raise InputError(f"the loop gain of point {point} in {relative(folder)} is unbounded")
    return frequencies, d / (1.0 - d)


def unwrapped_phase(gain):
    phases = []
    offset = 0.0
    previous = None
    for value in gain:
        phase = math.degrees(math.atan2(value.imag, value.real)) + offset
        if previous is not None:
            while phase - previous > 180.0:
                phase -= 360.0
                offset -= 360.0
            while phase - previous < -180.0:
                phase += 360.0
                offset += 360.0
        phases.append(phase)
        previous = phase
    return np.array(phases)


def phase_margin(frequencies, gain, where):
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise InputError(f"{where}: the frequencies are not positive and increasing")
    magnitudes = np.abs(gain)
    phases = unwrapped_phase(gain)
    if magnitudes[0] < 1.0:
        raise InputError(f"{where}: DC loop gain {magnitudes[0]:.4g} is below 1")
    margin = None
    for index in range(len(frequencies) - 1):
        m1, m2 = magnitudes[index], magnitudes[index + 1]
        if (m1 >= 1.0) == (m2 >= 1.0):
            continue
        if m1 > 0 and m2 > 0:
            fraction = -math.log(m1) / (math.log(m2) - math.log(m1))
        else:
            fraction = (1.0 - m1) / (m2 - m1)
        f1, f2 = frequencies[index], frequencies[index + 1]
        crossing = f1 * math.exp(fraction * math.log(f2 / f1))
        pm = 180.0 + phases[index] + fraction * (phases[index + 1] - phases[index])
        if margin is None or pm < margin:
            margin, crossover = pm, crossing
    if margin is None:
        raise InputError(f"{where}: |T| never crosses 1")
    return {"pm": margin, "crossover": crossover, "dc": magnitudes[0], "phases": phases}


def loop_run(corner):
    folder = run_folder("loop", corner)
    currents = column(read_table(os.path.join(folder, "loop_currents.txt")), "photocurrent")
    worst = None
    for point, current in enumerate(currents):
        # the stability row holds from 0.5 to 10 nA, and the points above are the over-range case
        if current > 10.001e-9:
            continue
        frequencies, gain = loop_gain(folder, point)
        result = phase_margin(frequencies, gain, f"{relative(folder)} point {point}")
        result.update(frequencies=frequencies, gain=gain, current=current, folder=folder)
        if worst is None or result["pm"] < worst["pm"]:
            worst = result
    if worst is None:
        raise InputError(f"{relative(folder)}/loop_currents.txt has no photocurrent up to 10 nA")
    agree(folder, "phase_margin_deg", worst["pm"])
    return worst


def loop_figure():
    loops = {corner: loop_run(corner) for corner in corners}
    worst = min(corners, key=lambda corner: loops[corner]["pm"])
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.2), sharex=True)
    for corner in shown:
        run = loops[corner]
        label = (f"{corner}, {1e9 * run['current']:g} nA, PM {run['pm']:.1f} deg"
                 f" at {run['crossover'] / 1e3:.0f} kHz")
        # the corners nearly coincide, so the second one is dashed to keep the first visible
        style = "-" if corner == "tt" else "--"
        top.semilogx(run["frequencies"], 20.0 * np.log10(np.abs(run["gain"])), style, color=colors[corner], label=label)
        bottom.semilogx(run["frequencies"], run["phases"], style, color=colors[corner], label=label)
        for axis in (top, bottom):
            axis.axvline(run["crossover"], color=colors[corner], linestyle=":", linewidth=0.8)
        bottom.plot([run["crossover"]], [run["pm"] - 180.0], "o", markersize=3, color=colors[corner])
    top.axhline(0.0, color="0.4", linewidth=0.6)
    bottom.axhline(-180.0, color="0.4", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="lower left")
    footnote(figure, [loops[corner]["folder"] for corner in shown], shown,
             " Pixel 0 loop alone, worst photocurrent up to 10 nA.")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.97, bottom=0.22, hspace=0.08)
    save(figure, "loop.png")
    return loops, worst


# noise

def read_record(path):
    names = ["ibias_na", "power_uw", "amplifier_e", "reset_e", "read_e", "input_e", "floor_e"]
    with open(need(path, "run make noise-power first")) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise InputError(f"{relative(path)} does not begin with a '#' comment line")
    if len(lines) < 2 or [name.strip() for name in lines[1].split(",")] != names:
        raise InputError(f"{relative(path)} line 2: expected the header {','.join(names)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(names):
            raise InputError(f"{relative(path)} line {number}: {len(fields)} fields, the header has {len(names)}")
        rows.append([finite(path, number, field.strip()) for field in fields])
    if len(rows) < 2:
        raise InputError(f"{relative(path)} has {len(rows)} data lines, at least 2 are needed for a curve")
    data = np.array(rows)
    data = data[np.argsort(data[:, 1])]
    return {name: data[:, index] for index, name in enumerate(names)}


def noise_figure(record_path):
    folder = run_folder("noise", "tt")
    figures = post_figures(folder)
    parts = [("amplifier", "amplifier_e"), ("reset", "reset_e"), ("read", "read_e"), ("total", "input_e")]
    for _, name in parts:
        if name not in figures:
            raise InputError(f"{relative(folder)}/post.log has no figure {name}")
    sweep = read_record(record_path)

    figure, (bars, curve) = plt.subplots(1, 2, figsize=(5, 3.2), gridspec_kw={"width_ratios": [1, 1.3]})
    values = [figures[name] for _, name in parts]
    bars.bar(range(len(parts)), values, color=["C0", "C0", "C0", "C3"], width=0.6)
    bars.set_xticks(range(len(parts)), [label for label, _ in parts], fontsize=7)
    for index, value in enumerate(values):
        bars.text(index, value, f"{value:.0f}", ha="center", va="bottom", fontsize=7)
    bars.axhline(noise_limit_e, color="k", linestyle="--", linewidth=0.8, label="400 e limit")
    bars.set_ylabel("rms noise (e)")
    bars.set_ylim(0.0, 1.2 * max(values + [noise_limit_e]))
    bars.grid(axis="x", visible=False)
    bars.legend(loc="upper left")

    curve.plot(sweep["power_uw"], sweep["input_e"], "o-", markersize=3, color="C3", label="input noise")
    curve.plot(sweep["power_uw"], sweep["floor_e"], "-.", color="0.4", label="reset and read floor")
    curve.axhline(noise_limit_e, color="k", linestyle="--", linewidth=0.8, label="400 e limit")
    curve.axvline(power_limit_uw, color="k", linestyle=":", linewidth=0.8, label="0.3 uW limit")
    curve.xaxis.set_major_locator(MaxNLocator(5))
    curve.set_xlabel("power per pixel (uW)")
    curve.set_ylabel("input noise (e)")
    curve.set_ylim(0.0, 1.1 * max(np.max(sweep["input_e"]), noise_limit_e))
    curve.legend(loc="best")
    low, high = np.min(sweep["ibias_na"]), np.max(sweep["ibias_na"])
    footnote(figure, [folder], ["tt"], f" Right: bias reference current swept from {low:g} to {high:g} nA at tt.")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.97, bottom=0.2, wspace=0.32)
    save(figure, "noise.png")


# start-up

def startup_run(corner):
    # the start-up rows run after three ramps; the plot shows the 10 us one
    folder = run_folder("startup", f"{corner}_ramp_10u")
    table = read_table(os.path.join(folder, "startup.txt"))
    run = {"folder": folder}
    for name in ("photocurrent", "first_frame", "third_frame"):
        run[name] = column(table, name)
        if len(run[name]) != pixels:
            raise InputError(f"{relative(table['path'])}: {name} has {len(run[name])} rows, one for each of 8 pixels expected")
    run["error"] = 100.0 * np.abs(run["first_frame"] - run["third_frame"]) / full_scale
    return run


def startup_figure():
    starts = {corner: startup_run(corner) for corner in corners}
    worst = max(corners, key=lambda corner: np.max(starts[corner]["error"]))
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, (signals, errors) = plt.subplots(1, 2, figsize=(5, 3.2), gridspec_kw={"width_ratios": [1.2, 1]})
    for corner in shown:
        run = starts[corner]
        current = 1e9 * run["photocurrent"]
        signals.plot(current, run["third_frame"], "o", markersize=4, color=colors[corner],
                     label=f"{corner}, third frame")
        signals.plot(current, run["first_frame"], "o", markersize=4, markerfacecolor="none",
                     color=colors[corner], label=f"{corner}, first frame")
        errors.plot(range(pixels), run["error"], "o", markersize=3.5, color=colors[corner], label=corner)
    signals.axhline(0.0, color="0.4", linewidth=0.6)
    signals.set_xlabel("photocurrent (nA)")
    signals.set_ylabel("pixel signal (V)")
    signals.legend(loc="upper left")
    errors.axhline(startup_limit_pct, color="k", linestyle="--", linewidth=0.8)
    errors.text(0.1, startup_limit_pct, "limit", va="bottom", fontsize=7)
    errors.set_xlabel("pixel")
    errors.set_ylabel("first-frame error (% of 0.8 V)")
    errors.set_ylim(bottom=0.0)
    errors.legend(loc="lower right", bbox_to_anchor=(1.0, 0.08))
    groups = {}
    for pixel, current in enumerate(starts["tt"]["photocurrent"]):
        groups.setdefault(f"{1e9 * current:g} nA", []).append(str(pixel))
    placement = "; ".join(f"pixels {', '.join(members)} at {current}" for current, members in groups.items())
    footnote(figure, [starts[corner]["folder"] for corner in shown], shown,
             f" Clear released 2 us and reset 50 us after a 10 us supply ramp, {placement}.")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.97, bottom=0.22, wspace=0.35)
    save(figure, "startup.png")
    return starts, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=record, help="noise and power record (%(default)s)")
    arguments = parser.parse_args()
    try:
        swing = {corner: swing_run(corner) for corner in corners}
        worst = transfer_figure(swing)
        settling_figure(swing)
        loops, loop_worst = loop_figure()
        starts, start_worst = startup_figure()
        noise_figure(arguments.record)
    except InputError as problem:
        fail(str(problem))

    print(f"worst INL {swing[worst]['inl']:.3f} % at {worst}, column {swing[worst]['worst']}")
    for corner in corners:
        late = max(np.max(np.abs(entry["after"] - entry["sample"])) for entry in swing[corner]["columns"])
        early = max(np.max(np.abs(entry["sample"] - entry["before"])) for entry in swing[corner]["columns"])
        print(f"largest move at {corner}: {1000.0 * late:.3f} mV from 500 to 550 ns,"
              f" {1000.0 * early:.3f} mV from 450 to 500 ns")
    for corner in dict.fromkeys(["tt", loop_worst]):
        run = loops[corner]
        print(f"worst phase margin at {corner}: {run['pm']:.2f} deg at {1e9 * run['current']:g} nA,"
              f" crossover {run['crossover'] / 1e3:.1f} kHz, DC loop gain {run['dc']:.3g}")
    print(f"worst first-frame error {np.max(starts[start_worst]['error']):.2f} % at {start_worst}")


if __name__ == "__main__":
    main()
