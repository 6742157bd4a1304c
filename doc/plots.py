import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import MeasureError  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.twoport import rollett  # noqa: E402
from model.bench import read_sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = {"high": "-", "low": "--"}
STAGES = ["M1", "M2", "M3"]
FMIN, FMAX = 1e8, 1e10
K_TOP = 10.0
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
ROTATION_LINE = re.compile(r"#\s*stage rotations\b")
ROTATION = re.compile(r"#\s*stage rotations((?:\s+[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?){3})\s+deg\s*$")


def color(corner):
    return f"C{CORNERS.index(corner)}"


def corner_folders(root, bench, corners):
    folders = [os.path.join(root, "spec", bench, corner) for corner in corners]
    missing = [folder for folder in folders if not os.path.isdir(folder)]
    if missing:
        raise MeasureError(f"missing corner folders {' '.join(missing)}")
    return folders


# READERS

def read_sweeps(sweeps, corners=CORNERS):
    tables = {}
    folders = corner_folders(sweeps, "model", corners)
    for corner, folder in zip(corners, folders):
        tables[corner] = {}
        for name in RANGES:
            path = os.path.join(folder, f"sweep_{name}.txt")
            try:
                table = read_sweep(path)
            except OSError as error:
                raise MeasureError(f"{path}: {error.strerror or error}") from None
            if len(table["pin_dbm"]) < 2:
                raise MeasureError(f"{path}: a single sweep point, nothing to plot")
            tables[corner][name] = table
    return tables, folders


def read_sparams(run, corners=CORNERS):
    curves = {}
    folders = corner_folders(run, "stability", corners)
    for corner, folder in zip(corners, folders):
        path = os.path.join(folder, "sp_high.raw")
        plot = read_raw(path)
        if not plot.complex:
            raise MeasureError(f"{path}: S-parameters must be complex")
        frequency = plot.scale()
        if frequency.min() > FMIN * 1.01 or frequency.max() < FMAX * 0.99:
            raise MeasureError(f"{path}: sweep {frequency.min():.4g} to {frequency.max():.4g} Hz "
                               f"does not span {FMIN:.4g} to {FMAX:.4g} Hz")
        s11, s12, s21, s22 = (plot.vector(name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
        try:
            k, _ = rollett(s11, s12, s21, s22)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        curves[corner] = {"frequency": frequency, "s11": s11, "s21": s21, "s22": s22, "k": k}
    return curves, folders


def stage_rotations(path):
    try:
        with open(path) as log:
            lines = [line.strip() for line in log if ROTATION_LINE.match(line.strip())]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} stage rotation lines, exactly one expected")
    match = ROTATION.match(lines[0])
    if not match:
        raise MeasureError(f"{path}: unreadable line {lines[0]!r}")
    return [float(word) for word in match.group(1).split()]


def read_rotations(run, corners=CORNERS):
    rotations = {}
    folders = corner_folders(run, "high", corners)
    for corner, folder in zip(corners, folders):
        rotations[corner] = stage_rotations(os.path.join(folder, "post.log"))
    return rotations, folders


# FIGURES

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def legend(figure, corners, styles=()):
    handles = [plt.Line2D([], [], color=color(corner)) for corner in corners]
    handles += [plt.Line2D([], [], color="grey", linestyle=style) for style, _ in styles]
    labels = list(corners) + [label for _, label in styles]
    figure.legend(handles, labels, loc="outside upper center", ncol=len(labels), fontsize="small", frameon=False,
                  handlelength=1.5, handletextpad=0.4, columnspacing=1.0)


def draw_power(tables, path):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH, HEIGHT * 1.5), layout="constrained")
    quantities = [("pout_dbm", "Output (dBm)"), ("gain_db", "Gain (dB)"), ("eff_pct", "Efficiency (%)")]
    for corner, ranges in tables.items():
        for name, style in RANGES.items():
            table = ranges[name]
            for axis, (key, _) in zip(axes, quantities):
                axis.plot(table["pin_dbm"], table[key], style, color=color(corner))
    for axis, (_, label) in zip(axes, quantities):
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("Available input power (dBm)")
    legend(figure, tables, [(style, f"{name} range") for name, style in RANGES.items()])
    save(figure, path)


def draw_ampm(tables, path):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT), layout="constrained")
    for corner, ranges in tables.items():
        table = ranges["high"]
        order = np.argsort(table["pin_dbm"])
        phase = table["phase_deg"][order]
        axis.plot(table["pin_dbm"][order], phase - phase[0], color=color(corner))
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("AM-PM (deg)")
    axis.grid(True, alpha=0.3)
    legend(figure, tables)
    save(figure, path)


def draw_sparams(curves, path):
    figure, (magnitude, stability) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT * 1.5),
                                                  height_ratios=[2, 1], layout="constrained")
    styles = {"s11": "-", "s21": "--", "s22": ":"}
    for corner, curve in curves.items():
        ghz = curve["frequency"] / 1e9
        for key, style in styles.items():
            magnitude.plot(ghz, 20 * np.log10(np.abs(curve[key])), style, color=color(corner))
        stability.plot(ghz, curve["k"], color=color(corner))
    magnitude.set_ylabel("Magnitude (dB)")

    # K above the top runs off the panel, because the large low-frequency values would flatten the band
    stability.axhline(1.0, color="black", linewidth=0.8)
    stability.set_ylim(0.0, K_TOP)
    stability.set_ylabel("Rollett K")
    stability.set_xscale("log")
    stability.set_xlim(FMIN / 1e9, FMAX / 1e9)
    stability.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    stability.set_xlabel("Frequency (GHz)")
    for axis in (magnitude, stability):
        axis.grid(True, which="both", alpha=0.3)
    legend(figure, curves, [(style, f"|{key.upper()}|") for key, style in styles.items()])
    save(figure, path)


def draw_rotation(rotations, path):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT), layout="constrained")
    width = 0.8 / len(rotations)
    positions = np.arange(len(STAGES))
    for k, (corner, stages) in enumerate(rotations.items()):
        axis.bar(positions + (k - (len(rotations) - 1) / 2) * width, stages, width,
                 color=color(corner), label=corner)
    axis.axhline(0.0, color="black", linewidth=0.8)
    axis.set_xticks(positions, STAGES)
    axis.set_xlabel("Stack stage")
    axis.set_ylabel("Phase rotation (deg)")
    axis.grid(True, axis="y", alpha=0.3)
    figure.legend(loc="outside upper center", ncol=len(rotations), fontsize="small", frameon=False)
    save(figure, path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the model sweeps and a signoff run")
    parser.add_argument("--sweeps", required=True, help="signoff sim --out folder of make sweeps")
    parser.add_argument("--run", required=True, help="signoff run --out folder of the whole amplifier")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.out):
        print(f"{args.out}: missing output folder", file=sys.stderr)
        return 1

    figures = [
        ("plot_power.png", read_sweeps, args.sweeps, draw_power),
        ("plot_ampm.png", read_sweeps, args.sweeps, draw_ampm),
        ("plot_sparams.png", read_sparams, args.run, draw_sparams),
        ("plot_rotation.png", read_rotations, args.run, draw_rotation),
    ]

    # Every input is read before any figure is drawn, so a failed run leaves the old PNG files untouched.
    inputs, errors = [], []
    for name, reader, root, _ in figures:
        try:
            inputs.append(reader(root))
        except MeasureError as error:
            errors.append(f"{name}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    for (name, _, _, drawer), (data, folders) in zip(figures, inputs):
        path = os.path.join(args.out, name)
        drawer(data, path)
        print(f"{path}: {' '.join(folders)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
