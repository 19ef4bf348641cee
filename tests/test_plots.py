import numpy as np
import pytest

from artivo import MeasurementError
from artivo import plots
from artivo.plots import Runs, main

CELLS = "* The cells of bench wake\n* vic_core, extracted by Magic\n.subckt vic_core a b\n.ends\n"
WAKE = (" time              i(vout)           time              v(pd)\n"
        " 0.0e+00  0.0e+00  0.0e+00  3.3e+00\n"
        " 1.0e-06  2.0e-05  1.0e-06  0.0e+00\n"
        " 2.0e-06  5.0e-05  2.0e-06  0.0e+00\n")


def wake_run(tmp_path, text):
    folder = tmp_path / "runs" / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "wake.txt").write_text(text)
    return tmp_path / "runs"


def test_missing_run_folder(tmp_path, capsys):
    assert main([str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 1
    assert "absent: no such run folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_folder_without_spec(tmp_path, capsys):
    assert main([str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "holds no spec/ folder" in capsys.readouterr().err


def test_missing_bench(tmp_path, capsys):
    runs = wake_run(tmp_path, WAKE)
    assert main([str(runs), "--only", "noise_spectrum", "--out", str(tmp_path / "doc")]) == 1
    assert "no noise run at tt" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "noise_spectrum.png").exists()


def test_garbled_data(tmp_path, capsys):
    runs = wake_run(tmp_path, WAKE.replace("5.0e-05", "5.0e-0x"))
    assert main([str(runs), "--only", "wake", "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "wake.txt, line 4: '5.0e-0x' is not a number" in error
    assert not (tmp_path / "doc" / "wake.png").exists()


def test_missing_column(tmp_path, capsys):
    lines = [line.split()[:2] for line in WAKE.splitlines()]
    runs = wake_run(tmp_path, "\n".join(" ".join(fields) for fields in lines) + "\n")
    assert main([str(runs), "--only", "wake", "--out", str(tmp_path / "doc")]) == 1
    assert "no vector 'v(pd)' (the file holds i(vout))" in capsys.readouterr().err


def test_short_row(tmp_path, capsys):
    runs = wake_run(tmp_path, WAKE.rsplit(" ", 2)[0] + "\n")
    assert main([str(runs), "--only", "wake", "--out", str(tmp_path / "doc")]) == 1
    assert "wake.txt, line 4: 3 columns, the header names 4" in capsys.readouterr().err


def test_unnamed_run_folder(tmp_path, capsys):
    runs = wake_run(tmp_path, WAKE)
    (runs / "spec" / "wake" / "TT-1").mkdir()
    assert main([str(runs), "--only", "wake", "--out", str(tmp_path / "doc")]) == 1
    assert "TT-1: the name is not CORNER" in capsys.readouterr().err


def test_run_folder_names(tmp_path):
    for name in ("tt_vout_0.8", "tt_vout_0.8_sample_1", "slow_cold_vout_2.5", "fast_vout_0.8"):
        (tmp_path / "spec" / "gm" / name).mkdir(parents=True)
    runs = Runs.find([tmp_path]).select("gm")
    assert [(run.corner, run.parameters) for run in runs] == [
        ("tt", {"vout": 0.8}), ("slow_cold", {"vout": 2.5}), ("fast", {"vout": 0.8})]
    assert Runs.find([tmp_path]).select("gm", "slow_cold")[0].label == "slow_cold vout 2.5"


def test_model_records_missing_or_garbled_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RECORDS", tmp_path)
    with pytest.raises(MeasurementError, match="make records"):
        plots.read_records("thd_frequency.csv", ["frequency_hz", "model_dbc"])
    (tmp_path / "thd_frequency.csv").write_text("frequency_hz,model_dbc\n1e5,minus sixty\n")
    with pytest.raises(MeasurementError, match="not a number"):
        plots.read_records("thd_frequency.csv", ["frequency_hz", "model_dbc"])
    (tmp_path / "thd_frequency.csv").write_text("frequency_hz,model_dbc\n1e5,failed: no convergence\n")
    assert np.isnan(plots.read_records("thd_frequency.csv", ["frequency_hz", "model_dbc"])["model_dbc"][0])


def test_record_labels_missing_or_empty_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RECORDS", tmp_path)
    (tmp_path / "thd_frequency.csv").write_text("frequency_hz,model_dbc\n1e5,-60\n")
    with pytest.raises(MeasurementError, match="column corner"):
        plots.read_record_labels("thd_frequency.csv", "corner")
    (tmp_path / "thd_frequency.csv").write_text("corner,frequency_hz\ntt,1e5\n,2e5\n")
    with pytest.raises(MeasurementError, match="no corner"):
        plots.read_record_labels("thd_frequency.csv", "corner")
    (tmp_path / "thd_frequency.csv").write_text("corner,frequency_hz\ntt,1e5\nslow,1e5\n")
    assert plots.read_record_labels("thd_frequency.csv", "corner") == ["tt", "slow"]


def test_pd_fall_after_a_supply_ramp():
    time = np.array([0.0, 1e-6, 2e-6, 2.01e-6, 3e-6])
    pd = np.array([0.0, 3.3, 3.3, 0.0, 0.0])
    assert plots.pd_fall(time, pd, "wake.txt") == pytest.approx(2.005e-6)
    with pytest.raises(MeasurementError, match="PD never falls"):
        plots.pd_fall(time, np.array([0.0, 1.0, 2.0, 3.0, 3.3]), "wake.txt")
