import argparse
import csv
import re
import shlex
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from artivo import MeasurementError
from artivo import thd as distortion
from artivo import tian
from artivo.spicedata import read_named_wrdata, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
SIZE = (6.0, 3.5)  # inches
DPI = 100
MAX_BYTES = 100_000
CAPTION_WIDTH = 120  # characters a line
CORNERS = ("tt", "slow", "slow_cold", "fast")  # colour order, others follow by name
LOOP_AT = {"vin": 0.6, "vout": 0.8}  # preferred loop run at tt
LINE_STYLES = ("-", "--", ":", "-.")
RECORDS = ROOT / "build" / "records"  # written by make records
WAKE_WINDOW_US = 10.0  # every corner settles within 3 us

# Run folders are spec/BENCH/CORNER, then _NAME_VALUE for every parameter of
# an 'at' sweep and _sample_N for a mismatch sample. A value starts with a
# digit, sign or point, which keeps corner names such as slow_cold whole.
VALUE = r"[-+.0-9][a-zA-Z0-9.+-]*"
PARAMETER = re.compile(rf"_(?!sample_)([a-z][a-z0-9]*)_({VALUE})")
FOLDER = re.compile(rf"(?P<corner>[a-z][a-z0-9_]*?)(?P<at>(?:{PARAMETER.pattern})*)(?P<sample>_sample_[0-9]+)?")
CELL_LINE = re.compile(r"\* (\w+)(, extracted by (\w+))?")


# RUNS
@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    at: tuple  # (parameter, value) pairs, the value a float where it reads as one
    folder: Path
    command: str  # signoff run or signoff sim
    root: str  # the folder that the command filled

    @property
    def parameters(self):
        return dict(self.at)

    @property
    def label(self):
        return " ".join([self.corner] + [f"{name} {written(value)}" for name, value in self.at])


@dataclass
class Runs:
    roots: list

    @classmethod
    def find(cls, roots):
        roots = [Path(root) for root in roots]
        for root in roots:
            if not root.is_dir():
                raise MeasurementError(f"{shown(root)}: no such run folder")
            if not (root / "spec").is_dir():
                raise MeasurementError(f"{shown(root)}: holds no spec/ folder, so it is not the output of signoff run or signoff sim")
        return cls(roots)

    def select(self, bench, corner=None):
        """The nominal runs of a bench from every root, without the mismatch samples."""
        chosen = {}
        for root in self.roots:
            command = "signoff run" if (root / "report.json").is_file() else "signoff sim"
            folders = root / "spec" / bench
            for folder in sorted(folders.iterdir()) if folders.is_dir() else []:
                if not folder.is_dir():
                    continue
                match = FOLDER.fullmatch(folder.name)
                if not match:
                    raise MeasurementError(f"{folder}: the name is not CORNER, parameters and sample")
                if match["sample"] or corner not in (None, match["corner"]):
                    continue
                at = tuple((name, number(value)) for name, value in PARAMETER.findall(match["at"]))
                key = (match["corner"], at)
                if key in chosen:
                    raise MeasurementError(f"{folder} and {chosen[key].folder} are the same run")
                chosen[key] = Run(bench, match["corner"], at, folder, command, shown(root))
        if not chosen:
            where = f" at {corner}" if corner else ""
            raise MeasurementError(f"no {bench} run{where} in {', '.join(shown(root) for root in self.roots)}")
        return sorted(chosen.values(), key=run_rank)


def number(text):
    try:
        return float(text)
    except ValueError:
        return text


def run_rank(run):
    return corner_rank(run.corner), [(name, value_rank(value)) for name, value in run.at]


def value_rank(value):
    return (isinstance(value, str), 0.0 if isinstance(value, str) else value, str(value))


def written(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def corner_rank(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def colours(runs):
    """A colour for every corner, the same in every plot for the usual corners."""
    corners = sorted({run.corner for run in runs}, key=corner_rank)
    others = [corner for corner in corners if corner not in CORNERS]
    return {corner: f"C{CORNERS.index(corner) if corner in CORNERS else len(CORNERS) + others.index(corner)}"
            for corner in corners}


def netlist(run):
    """Which cells of a run were extracted and which were schematics, from its cells.spice."""
    path = run.folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror})") from error
    cells = {}
    for line, following in zip(lines, lines[1:]):
        match = CELL_LINE.fullmatch(line.strip())
        if match and following.lower().split()[:2] == [".subckt", match[1].lower()]:
            cells[match[1]] = "extracted" if match[2] else "schematic"
    if not cells:
        raise MeasurementError(f"{path}: names no cell, so extracted and schematic cannot be told apart")
    return ", ".join(f"{cell} {kind}" for cell, kind in sorted(cells.items(), key=lambda item: (item[1], item[0])))


def caption(runs):
    origins = []
    for command in sorted({run.command for run in runs}):
        roots = sorted({run.root for run in runs if run.command == command})
        origins.append(f"{command} in {', '.join(roots)}")
    netlists = sorted({netlist(run) for run in runs})
    return textwrap.fill(f"From {' and '.join(origins)} ({' or '.join(netlists)})", CAPTION_WIDTH)


# FIGURES
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False, layout="constrained")
    for row in axes[:, 0]:
        row.grid(True, which="major", alpha=0.3)
        row.tick_params(labelsize=8)
    return figure, list(axes[:, 0])


def finish(figure, title, runs):
    figure.suptitle(title, fontsize=10)
    figure.supxlabel(caption(runs), fontsize=7, color="0.35")


def save(figure, path):
    from matplotlib import pyplot

    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        figure.savefig(path, dpi=DPI)
    finally:
        pyplot.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, more than {MAX_BYTES}")


# TRANSFER ERROR
def error_vs_vin(runs):
    chosen = runs.select("gm")
    curves = []
    for run in chosen:
        if "vout" not in run.parameters:
            raise MeasurementError(f"{run.folder}: the gm run names no output level (vout)")
        _, vectors = read_named_wrdata(run.folder / "gm.txt", ["v(vin)", "i(vout)", "i(vrgnd)", "v(xdut.x)"])
        if len(vectors["v(vin)"]) < 2:
            raise MeasurementError(f"{run.folder / 'gm.txt'}: a sweep of one point has no slope")

        # Least-squares conductance of the resistor, as the gm row takes it
        conductance = np.polyfit(vectors["v(xdut.x)"], vectors["i(vrgnd)"], 1)[0]
        error_na = 1e9 * (vectors["i(vout)"] - conductance * vectors["v(vin)"])
        curves.append((run, vectors["v(vin)"], error_na))

    figure, (axes,) = new_figure()
    from matplotlib.lines import Line2D

    colour = colours(chosen)
    levels = sorted({run.parameters["vout"] for run in chosen}, key=value_rank)
    style = {level: LINE_STYLES[index % len(LINE_STYLES)] for index, level in enumerate(levels)}
    for run, vin, error_na in curves:
        axes.plot(vin, error_na, color=colour[run.corner], linestyle=style[run.parameters["vout"]], linewidth=1.2)
    handles = [Line2D([], [], color=value, label=corner) for corner, value in colour.items()]
    handles += [Line2D([], [], color="0.2", linestyle=style[level], label=f"IOUT at {written(level)} V") for level in levels]
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.set_xlabel("VIN (V)", fontsize=9)
    axes.set_ylabel("IOUT - VIN/R (nA)", fontsize=9)
    finish(figure, "Transfer error against VIN/R of the run's own resistor", chosen)
    return figure


# DISTORTION
def thd_settings(folder):
    """The arguments that the thd bench's post step gave artivo.thd, from its command line."""
    path = folder / "post.log.cmd"
    try:
        words = shlex.split(path.read_text())
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror})") from error
    except ValueError as error:
        raise MeasurementError(f"{path}: cannot split the command line ({error})") from None

    # The post step may run inside 'bash -c', so its command is one word to split again.
    inner = [word for word in words if "artivo.thd" in word]
    if not inner:
        raise MeasurementError(f"{path}: the post step does not run artivo.thd")
    if inner[0] != "artivo.thd":
        words = shlex.split(inner[0])
    arguments = words[words.index("artivo.thd") + 1:]

    parser = CommandParser(add_help=False)
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int)
    parser.add_argument("--settle", type=float)
    parser.add_argument("--name")
    try:
        parsed = parser.parse_args(arguments)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    settings = {"f0": parsed.f0, "periods": parsed.periods}
    settings.update({name: getattr(parsed, name) for name in ("harmonics", "settle") if getattr(parsed, name) is not None})
    return settings


class CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def thd_spectrum(runs):
    chosen = runs.select("thd")
    results = []
    for run in chosen:
        settings = thd_settings(run.folder)
        time, vectors = read_wrdata(run.folder / "thd.txt", ["iout"])
        if np.iscomplexobj(vectors["iout"]):
            raise MeasurementError(f"{run.folder / 'thd.txt'}: holds a complex vector, a transient record is real")
        results.append((run, settings, distortion.thd(time, vectors["iout"], **settings)))
    frequencies = {settings["f0"] for _, settings, _ in results}
    if len(frequencies) != 1:
        raise MeasurementError(f"the thd runs were analysed at different fundamentals: {sorted(frequencies)}")

    figure, (axes,) = new_figure()
    colour = colours(chosen)
    width = 0.8 / len(results)
    levels = np.concatenate([result.hd_dbc for _, _, result in results])
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a harmonic of the thd runs is exactly zero, so its level in dBc is undefined")
    floor = 10 * np.floor(levels.min() / 10) - 10
    for index, (run, _, result) in enumerate(results):
        orders = np.arange(2, len(result.harmonics) + 2)
        axes.bar(orders + (index - (len(results) - 1) / 2) * width, result.hd_dbc - floor, width, bottom=floor,
                 color=colour[run.corner], label=f"{run.label}, THD {result.thd_dbc:.1f} dBc")
    axes.set_ylim(floor, 10 * np.ceil(levels.max() / 10))
    axes.set_xticks(np.arange(2, max(len(result.harmonics) for _, _, result in results) + 2))
    axes.set_xlabel("Harmonic order", fontsize=9)
    axes.set_ylabel("Level (dBc)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, f"Harmonics of IOUT at {frequencies.pop() / 1e3:g} kHz", chosen)
    return figure


# NOISE
def noise_spectrum(runs):
    chosen = runs.select("noise", "tt")
    figure, (axes,) = new_figure()
    for run in chosen:
        frequency, vectors = read_named_wrdata(run.folder / "noise.txt", ["inoise_spectrum"])
        axes.semilogx(frequency, 1e9 * vectors["inoise_spectrum"], label=run.label, linewidth=1.2)
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Input noise (nV/rtHz)", fontsize=9)
    if len(chosen) > 1:
        axes.legend(fontsize=7)
    finish(figure, f"Input-referred noise density at {chosen[0].corner}", chosen)
    return figure


# LOOP GAIN
def loop_response(folder, stem):
    """Frequency, return ratio and margins of one Tian probe."""
    frequency, ratio = tian.read_probe(folder / f"{stem}_v.txt", folder / f"{stem}_i.txt")
    result = tian.margins(frequency, ratio)

    # Phase taken as tian.margins takes it, so the plot and the margin agree
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * np.floor((phase[0] + 270) / 360)
    return frequency, 20 * np.log10(np.abs(ratio)), phase, result


def loop_gain(runs):
    candidates = runs.select("loop", "tt")
    preferred = [run for run in candidates if run.parameters == LOOP_AT]
    run = (preferred or candidates)[0]

    figure, (gain, phase) = new_figure(rows=2)
    for index, (stem, name) in enumerate((("main", "main loop"), ("buffer", "follower loop"))):
        frequency, magnitude, angle, result = loop_response(run.folder, stem)
        label = f"{name}, PM {result.pm_deg:.1f} deg at {result.fu_hz / 1e6:.3g} MHz"
        gain.semilogx(frequency, magnitude, color=f"C{index}", label=label, linewidth=1.2)
        phase.semilogx(frequency, angle, color=f"C{index}", linewidth=1.2)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("|L| (dB)", fontsize=9)
    phase.set_ylabel("Phase (deg)", fontsize=9)
    phase.set_xlabel("Frequency (Hz)", fontsize=9)
    gain.legend(fontsize=7, loc="upper right")

    point = run.parameters
    where = f", VIN {written(point['vin'])} V" if "vin" in point else ""
    where += f", IOUT at {written(point['vout'])} V" if "vout" in point else ""
    finish(figure, f"Loop gain by Tian's probes, {run.corner}{where}", [run])
    return figure


# MODEL RECORDS
def read_records(name, columns):
    """Columns of a CSV that `make records` wrote in build/records; a failed model point is NaN."""
    path = RECORDS / name
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror}); run make records") from None
    if not rows or any(column not in rows[0] for column in columns):
        raise MeasurementError(f"{path}: expected the columns {', '.join(columns)}")
    values = {column: [] for column in columns}
    for number, row in enumerate(rows, start=2):
        for column in columns:
            field = row[column].strip()
            if not field or field.startswith("failed"):
                values[column].append(np.nan)
                continue
            try:
                values[column].append(float(field))
            except ValueError:
                raise MeasurementError(f"{path}, line {number}: '{field}' is not a number") from None
    return {column: np.asarray(value) for column, value in values.items()}


def read_record_labels(name, column):
    """One text column of a CSV that `make records` wrote, every field filled."""
    path = RECORDS / name
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror}); run make records") from None
    if not rows or column not in rows[0]:
        raise MeasurementError(f"{path}: expected the column {column}")
    labels = [row[column].strip() for row in rows]
    if not all(labels):
        raise MeasurementError(f"{path}: a row has no {column}")
    return labels


def thd_frequency(runs):
    records = read_records("thd_frequency.csv", ["frequency_hz", "model_dbc", "transistor_dbc"])
    corners = read_record_labels("thd_frequency.csv", "corner")
    figure, (axes,) = new_figure()
    chosen = []
    for index, corner in enumerate(dict.fromkeys(corners)):
        colour = f"C{index}"
        rows = np.array([label == corner for label in corners])
        frequency = records["frequency_hz"][rows]
        # A failed model point is NaN, which breaks the line there.
        axes.semilogx(frequency, records["model_dbc"][rows], "o-", color=colour, markersize=3, linewidth=1.2,
                      alpha=0.6, label=f"model, {corner} (build/records)")
        points = np.isfinite(records["transistor_dbc"][rows])
        axes.semilogx(frequency[points], records["transistor_dbc"][rows][points], "s", color=colour, markersize=5,
                      label=f"transistors, extracted core, {corner}")
        for run in runs.select("thd", corner):
            settings = thd_settings(run.folder)
            time, vectors = read_wrdata(run.folder / "thd.txt", ["iout"])
            measured = distortion.thd(time, vectors["iout"], **settings)
            axes.semilogx([settings["f0"]], [measured.thd_dbc], "s", color=colour, markersize=5)
            chosen.append(run)
    axes.axhline(-60, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Frequency (Hz), 500 mV peak about 0.6 V", fontsize=9)
    axes.set_ylabel("THD (dBc)", fontsize=9)
    axes.legend(fontsize=7)
    finish(figure, "THD against frequency (no model point where the model fails)", chosen)
    return figure


# WAKE-UP
def pd_fall(time, pd, path):
    """The time at which PD falls through half its swing after its high level."""
    top = int(np.argmax(pd))
    middle = (pd[top] + pd[top:].min()) / 2
    below = np.flatnonzero(pd[top:] < middle)
    if pd[top] - pd[top:].min() <= 0 or not len(below):
        raise MeasurementError(f"{path}: PD never falls")
    index = top + below[0]
    return np.interp(middle, [pd[index], pd[index - 1]], [time[index], time[index - 1]])


def wake(runs):
    chosen = runs.select("wake")
    curves = []
    for run in chosen:
        path = run.folder / "wake.txt"
        time, vectors = read_named_wrdata(path, ["i(vout)", "v(pd)"])
        current = vectors["i(vout)"]
        final = current[time >= time[-1] - 2e-6].mean()
        if final <= 0:
            raise MeasurementError(f"{path}: the final current is {final:.3g} A, the macro did not wake")
        curves.append((run, 1e6 * (time - pd_fall(time, vectors["v(pd)"], path)), current / final))

    figure, (axes,) = new_figure()
    colour = colours(chosen)
    for run, time_us, ratio in curves:
        style = ":" if run.parameters.get("vin", 1.0) < 0.5 else "-"
        axes.plot(time_us, ratio, style, color=colour[run.corner], label=run.label, linewidth=1.2)
    axes.axhline(1.2, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlim(-0.5, WAKE_WINDOW_US)
    axes.set_xlabel("Time after PD falls (us)", fontsize=9)
    axes.set_ylabel("IOUT over its final value", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, "IOUT after PD falls (dotted: VIN 0.1 V, solid: VIN 1.0 V)", chosen)
    return figure


# MAIN
def main(argv=None):
    # Each plot is a function of the runs that returns a figure, written to
    # NAME.png. Further plots, such as model curves from build/records, are
    # added as entries here.
    plots = {
        "error_vs_vin": error_vs_vin,
        "thd_spectrum": thd_spectrum,
        "noise_spectrum": noise_spectrum,
        "loop_gain": loop_gain,
        "wake": wake,
        "thd_frequency": thd_frequency,
    }

    parser = argparse.ArgumentParser(
        prog="python3 -m artivo.plots",
        description="Datasheet figures from the run folders that signoff run or signoff sim --out left. "
                    "Every bench is looked up in every folder given.")
    parser.add_argument("runs", nargs="*", type=Path, default=[ROOT / "build" / "signoff" / "vic"], metavar="RUNS",
                        help="run folders, each holding spec/BENCH/RUN (default build/signoff/vic)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs (default doc)")
    parser.add_argument("--only", action="append", choices=list(plots), help="this plot alone; may be repeated")
    args = parser.parse_args(argv)

    try:
        runs = Runs.find(args.runs)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = []
    for name in args.only or plots:
        path = args.out / f"{name}.png"
        try:
            save(plots[name](runs), path)
        except MeasurementError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        except ImportError as error:
            print(f"error: {name}: {error}; install the plots extra (pip install -e '.[plots]')", file=sys.stderr)
            failed.append(name)
            continue
        print(f"wrote {shown(path)}")
    if failed:
        print(f"error: {len(failed)} of {len(args.only or plots)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
