from pathlib import Path

import numpy as np
import pytest

from artivo import MeasurementError
from artivo.spicedata import nodeset_from_wrdata, read_wrdata, run_deck

CASES = Path(__file__).parent / "cases"


# FILES WRITTEN BY NGSPICE (deck wrdata_layout.cir)

def test_transient_vectors_are_time_value_pairs():
    time, vectors = read_wrdata(CASES / "wrdata_tran.txt", ["a", "b"])
    assert len(time) == 59 and time[0] == 0 and time[-1] == pytest.approx(10e-6)
    assert not np.iscomplexobj(vectors["a"])
    assert vectors["a"] == pytest.approx(0.6 + 0.5 * np.sin(2 * np.pi * 100e3 * time), abs=1e-8)
    assert vectors["b"][0] == pytest.approx(0.6) and vectors["b"][-1] < vectors["a"][-1]


def test_ac_vectors_are_frequency_real_imaginary_triples():
    frequency, vectors = read_wrdata(CASES / "wrdata_ac.txt", ["b", "i"])
    assert frequency == pytest.approx(np.logspace(3, 6, 7))
    response = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.abs(vectors["b"] - response).max() < 1e-8
    # ngspice counts a source's current from its + terminal through the source
    assert np.abs(vectors["i"] + (1 - response) / 1e3).max() < 1e-11


# REFUSED INPUTS

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(MeasurementError, match="no data"):
        read_wrdata(write(tmp_path, text), ["a"])


def test_short_row(tmp_path):
    path = write(tmp_path, " 0 1 0 2\n 1 1 1\n")
    with pytest.raises(MeasurementError, match="line 2: 3 columns"):
        read_wrdata(path, ["a", "b"])


def test_columns_that_fit_no_layout(tmp_path):
    with pytest.raises(MeasurementError, match="5 columns, but 2 real vectors take 4"):
        read_wrdata(write(tmp_path, " 0 1 2 0 3\n"), ["a", "b"])


def test_not_a_number(tmp_path):
    with pytest.raises(MeasurementError, match="'1.0e-0x' is not a number"):
        read_wrdata(write(tmp_path, " 0 1\n 1 1.0e-0x\n"), ["a"])


def test_nan_value(tmp_path):
    with pytest.raises(MeasurementError, match="not a finite number"):
        read_wrdata(write(tmp_path, " 0 1\n 1 nan\n"), ["a"])


def test_header_line_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(write(tmp_path, " time v(a)\n 0 1\n"), ["a"])


def test_scale_mismatch(tmp_path):
    path = write(tmp_path, " 0 1 0 2\n 1 1 1.5 2\n")
    with pytest.raises(MeasurementError, match="scale of vector 'b'"):
        read_wrdata(path, ["a", "b"])


def test_repeated_name(tmp_path):
    with pytest.raises(MeasurementError, match="once each"):
        read_wrdata(write(tmp_path, " 0 1 0 2\n"), ["a", "a"])


# NODESET

def test_nodeset_takes_the_paired_node_voltages(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd  out  vdd  x.mid  vdd  vdd#branch  vdd  n.m1#DI\n"
                    " 3.3  1.25  3.3  -0.5  3.3  -1e-4  3.3  0.7\n")
    card = nodeset_from_wrdata(path)
    assert card == ".nodeset v(out)=1.25\n+ v(x.mid)=-0.5"


def test_nodeset_refuses_a_sweep_or_a_garbled_value(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd out\n 3.3 1.0\n 3.3 1.1\n")
    with pytest.raises(MeasurementError):
        nodeset_from_wrdata(path)
    path.write_text(" vdd out\n 3.3 abc\n")
    with pytest.raises(MeasurementError):
        nodeset_from_wrdata(path)
    with pytest.raises(MeasurementError):
        nodeset_from_wrdata(tmp_path / "missing.txt")


def test_run_deck_returns_the_log_of_a_clean_run(tmp_path):
    log = run_deck(tmp_path, "divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.000000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed in broken"):
        run_deck(tmp_path, "broken", "* broken\nv1 a 0 1\nr1 a b 1k\nq1 a b 0 nomodel\n.control\nop\n.endc\n.end\n")
