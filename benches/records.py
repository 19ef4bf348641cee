import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from artivo import MeasurementError
from artivo import thd as thd_measure
from artivo.model import Converter, ModelError
from artivo.spicedata import read_wrdata, run_deck
from model import thd_deck  # the model bench, beside this script

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records"
RUN = OUT / "model"
CORNERS = ("tt", "slow")  # THD against frequency at both; the other records at the first

MODEL_FREQUENCIES = np.logspace(4, 6, 13)
WORKERS = 4
TRANSISTOR_FREQUENCIES = {"tt": (20e3, 50e3, 200e3, 500e3), "slow": (50e3, 120e3, 150e3, 200e3)}
AMPLITUDES = np.linspace(0.05, 0.5, 10)
VIN_STATIC = np.linspace(0.1, 1.1, 101)
NOISE_FREQUENCIES = np.logspace(2, 7, 51)

def model_thd(converter, **signal):
    """The model's THD, or the reason it has none at this signal."""
    try:
        return f"{converter.thd(**signal).thd_dbc:.2f}"
    except ModelError as error:
        return f"failed: {error}"


def write_csv(name, header, rows):
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def spice_init(folder):
    """The .spiceinit that signoff wrote for the run that holds this bench folder."""
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate.read_text()
    raise MeasurementError(f"no spice/.spiceinit above {folder}")


def transistor_thd(folder, frequency):
    run = OUT / f"thd_{folder.name}_{frequency:g}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(spice_init(folder))
    run_deck(run, "thd", thd_deck(folder / "header.spice", folder / "cells.spice", frequency))
    time, data = read_wrdata(run / "thd.txt", ["iout"])
    return thd_measure.thd(time, data["iout"], frequency, 8).thd_dbc


def model_run(corner):
    """The model bench at the corner, run here."""
    done = subprocess.run(["signoff", "sim", "signoff/vic.toml", "model", "--corner", corner,
                           "--out", str(RUN / corner)], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"model_{corner}.log").write_text(done.stdout + done.stderr)
    folder = RUN / corner / "spec" / "model" / corner
    if done.returncode or not folder.is_dir():
        raise MeasurementError(f"the model bench failed at {corner} (build/records/model_{corner}.log)")
    return folder


def model_folder(given, corner):
    """The model bench's folder at the corner in an earlier run's output folder."""
    folder = given / "spec" / "model" / corner
    if not (folder / "parameters.json").is_file():
        raise MeasurementError(f"{folder}: no model bench run at {corner} with its parameters.json")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    OUT.mkdir(parents=True, exist_ok=True)
    given = Path(argv[0]).resolve() if argv else None
    source = (f"the model bench's folders at {' and '.join(CORNERS)} in the run folder "
              f"{given.relative_to(ROOT) if given.is_relative_to(ROOT) else given}" if given else
              f"the model bench at {' and '.join(CORNERS)} on the extracted core "
              f"(`signoff sim signoff/vic.toml model --corner CORNER --out build/records/model/CORNER`)")
    lines = ["# Records of the model", "",
             f"Made by `make records` from {source}: the model built from each parameter file, and the thd "
             "bench's deck at more frequencies on the same netlists.", ""]
    try:
        folders = {corner: model_folder(given, corner) if given else model_run(corner) for corner in CORNERS}
        converters = {corner: Converter.from_file(folder / "parameters.json") for corner, folder in folders.items()}
        converter = converters[CORNERS[0]]

        # THD AGAINST FREQUENCY
        jobs = [(corner, f) for corner in CORNERS for f in TRANSISTOR_FREQUENCIES[corner]]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            transistor = dict(zip(jobs, pool.map(lambda job: transistor_thd(folders[job[0]], job[1]), jobs)))
        rows = []
        for corner in CORNERS:
            points = [[corner, f"{f:.6g}", model_thd(converters[corner], frequency=f), ""] for f in MODEL_FREQUENCIES]
            points += [[corner, f"{f:.6g}", model_thd(converters[corner], frequency=f), f"{transistor[corner, f]:.2f}"]
                       for f in TRANSISTOR_FREQUENCIES[corner]]
            points.sort(key=lambda row: float(row[1]))
            rows += points
            lines += [f"## THD against frequency, {corner}", "",
                      "500 mV peak about 0.6 V, IOUT at 1.6 V. The model fails where the gate leaves its mirror "
                      "table or the harmonic balance does not converge; it has no follower cut-off, which a large "
                      "loop error at high frequency brings.", "",
                      "| Frequency (kHz) | Model (dBc) | Transistors, extracted (dBc) |", "|---|---|---|"]
            lines += [f"| {float(f) / 1e3:.1f} | {m} | {t or ''} |" for _, f, m, t in points]
            lines.append("")
        write_csv("thd_frequency.csv", ["corner", "frequency_hz", "model_dbc", "transistor_dbc"], rows)

        # THD AGAINST AMPLITUDE
        rows = [[f"{a:.3f}", model_thd(converter, vin_peak=a)] for a in AMPLITUDES]
        write_csv("thd_amplitude.csv", ["amplitude_v", "model_dbc"], rows)
        lines += [f"## THD against amplitude, {CORNERS[0]}", "", "100 kHz about 0.6 V, IOUT at 1.6 V, model.", "",
                  "| Peak (mV) | Model (dBc) |", "|---|---|"]
        lines += [f"| {float(a) * 1e3:.0f} | {m} |" for a, m in rows]

        # LINEARITY
        rows, worst = [], []
        ideal = converter.resistor_current(VIN_STATIC)
        for level, vout in enumerate(converter.mirror.vout):
            error = converter.static_output(VIN_STATIC, level) - ideal
            error -= np.polyval(np.polyfit(VIN_STATIC, error, 1), VIN_STATIC)
            worst.append((vout, float(np.max(np.abs(error)))))
            rows += [[f"{vout:.1f}", f"{v:.3f}", f"{e * 1e9:.3f}"] for v, e in zip(VIN_STATIC, error)]
        write_csv("linearity.csv", ["vout_v", "vin_v", "error_na"], rows)
        lines += ["", f"## Linearity, {CORNERS[0]}", "",
                  "Static IOUT less its best straight line, model, VIN 0.1 to 1.1 V in 10 mV steps.", "",
                  "| IOUT at (V) | Largest deviation (nA) |", "|---|---|"]
        lines += [f"| {vout:.1f} | {value * 1e9:.2f} |" for vout, value in worst]

        # NOISE
        rows = [[f"{f:.6g}", f"{converter.noise_nv(f):.2f}"] for f in NOISE_FREQUENCIES]
        write_csv("noise.csv", ["frequency_hz", "model_nv"], rows)
        lines += ["", f"## Noise, {CORNERS[0]}", "", "Input-referred, VIN 0.6 V, model.", "",
                  "| Frequency (Hz) | Model (nV/rtHz) |", "|---|---|"]
        lines += [f"| {float(f):.3g} | {n} |" for f, n in rows[::10]]
    except (MeasurementError, ModelError) as error:
        lines += ["", f"Failed: {error}"]
        (OUT / "records.md").write_text("\n".join(lines) + "\n")
        print(f"error: {error}", file=sys.stderr)
        return 1
    (OUT / "records.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
