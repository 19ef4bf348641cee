import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from artivo import MeasurementError
from artivo.spicedata import read_wrdata
from artivo.tian import loop_gain, main, margins

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(2, 9, 141)


# TEST LOOP
# A transconductor gm senses the load side of the break (node a, rin || cin)
# and sinks its current from an RC node o, which returns to the source side
# of the break (node x, rs || cs) through the bilateral rf || cf. When gr is
# not zero, a reverse transconductor from x into a carries signal back
# across the break.

GM, RIN, CIN, RO, CO, RF, CF, RS, CS = 2e-3, 50e3, 1e-12, 100e3, 5e-12, 30e3, 0.5e-12, 20e3, 2e-12
X, A, O = 0, 1, 2


def admittance(s, gm=GM, gr=0.0):
    feedback = 1 / RF + s * CF
    matrix = np.zeros((3, 3), dtype=complex)
    matrix[X, X] = 1 / RS + s * CS + feedback
    matrix[A, A] = 1 / RIN + s * CIN
    matrix[O, O] = 1 / RO + s * CO + feedback
    matrix[X, O] = matrix[O, X] = -feedback
    matrix[O, A] += gm
    matrix[A, X] += gr
    return matrix


def probe_runs(gr=0.0, turned=False):
    """Node voltage and Vi current of both runs, from modified nodal analysis."""
    plus, minus = (A, X) if turned else (X, A)
    runs = np.zeros((4, len(FREQUENCY)), dtype=complex)
    for column, frequency in enumerate(FREQUENCY):
        system = np.zeros((4, 4), dtype=complex)
        system[:3, :3] = admittance(2j * np.pi * frequency, gr=gr)
        system[plus, 3] = system[3, plus] = 1
        system[minus, 3] = system[3, minus] = -1
        for run, (vi, ii) in enumerate(((1, 0), (0, 1))):
            source = np.zeros(4, dtype=complex)
            source[plus], source[3] = ii, vi
            solution = np.linalg.solve(system, source)
            runs[2 * run:2 * run + 2, column] = solution[plus], solution[3]
    return runs


def return_ratio():
    """Return ratio of gm with the break closed, worked out in closed form."""
    s = 2j * np.pi * FREQUENCY
    node = 1 / (1 / RIN + s * CIN + 1 / RS + s * CS)
    feedback = 1 / (1 / RF + s * CF)
    output = 1 / (1 / RO + s * CO + 1 / (feedback + node))
    return GM * output * node / (feedback + node)


def determinant_ratio(gr):
    """1 + L is the closed circuit's determinant over that with gm and gr off."""
    def closed(matrix):
        merged = np.array([[matrix[X, X] + matrix[X, A] + matrix[A, X] + matrix[A, A], matrix[X, O] + matrix[A, O]],
                           [matrix[O, X] + matrix[O, A], matrix[O, O]]])
        return np.linalg.det(merged)
    return np.array([closed(admittance(2j * np.pi * frequency, gr=gr)) / closed(admittance(2j * np.pi * frequency, 0, 0))
                     for frequency in FREQUENCY]) - 1


def deviation(measured, exact):
    return np.max(np.abs(measured / exact - 1))


# COMBINING FORMULA

def test_loaded_loop_matches_return_ratio():
    exact = return_ratio()
    assert exact[0].real > 10 and abs(exact[-1]) < 0.1
    assert deviation(loop_gain(*probe_runs()), exact) < 1e-6


def test_reverse_transmission_is_counted():
    exact = determinant_ratio(gr=3e-4)
    assert deviation(exact, return_ratio()) > 0.1
    assert deviation(loop_gain(*probe_runs(gr=3e-4)), exact) < 1e-6


def test_turned_probe_gives_the_same_loop_gain():
    assert deviation(loop_gain(*probe_runs(gr=3e-4, turned=True)), determinant_ratio(gr=3e-4)) < 1e-6


def test_slips_are_caught():
    v1, i1, v2, i2 = probe_runs()
    exact = return_ratio()
    assert deviation(loop_gain(v2, i2, v1, i1), exact) > 0.5  # runs swapped
    assert deviation(loop_gain(v1, -i1, v2, -i2), exact) > 0.5  # current counted the other way
    assert deviation(loop_gain(2 * v1, 2 * i1, v2, i2), exact) > 0.5  # one run scaled by 2
    assert deviation(loop_gain(v1, i1, 2 * v2, 2 * i2), exact) > 0.5


# MARGINS

def three_poles(gain=4.0, pole=1e6, frequency=np.logspace(3, 9, 1201)):
    return frequency, gain / (1 + 1j * frequency / pole) ** 3


def test_three_pole_margins():
    # |L| = 1 where (1 + x^2)^1.5 = 4, so x = f/1 MHz = sqrt(4^(2/3) - 1) = 1.2328 and
    # the phase is -3 atan(1.2328) = -152.86 degrees, a margin of 27.14 degrees.
    # The phase is -180 degrees where atan(x) = 60 degrees, x = sqrt(3), with
    # |L| = 4 / 8 (6.02 dB). At 200 kHz, |L| = 12.04 - 30 log10(1.04) = 11.53 dB.
    result = margins(*three_poles(), at=[200e3])
    assert len(result.unity) == 1 and len(result.phase) == 1
    assert result.fu_hz == pytest.approx(1.2328e6, rel=1e-4)
    assert result.pm_deg == pytest.approx(27.14, abs=0.01)
    assert result.phase[0][0] == pytest.approx(1.7321e6, rel=1e-4)
    assert result.gm_db == pytest.approx(6.02, abs=0.01)
    assert result.levels[200e3] == pytest.approx(11.53, abs=0.01)
    assert result.sign == 1


def test_positive_feedback_sign():
    frequency, gain = three_poles()
    assert margins(frequency, -gain).sign == -1


def test_no_phase_crossing_gives_no_gain_margin():
    frequency = np.logspace(3, 9, 601)
    assert margins(frequency, 100 / (1 + 1j * frequency / 1e4)).gm_db is None


def synthetic(magnitude_knots, phase_knots, frequency=np.logspace(3, 8, 501)):
    """L whose dB and degrees are piecewise linear in log frequency."""
    x = np.log10(frequency)
    magnitude = np.interp(x, *zip(*magnitude_knots))
    phase = np.interp(x, *zip(*phase_knots))
    return frequency, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# |L| falls through 0 dB at 10^4.5 Hz, rises through it at 10^6 and falls again at 10^6.75.
THREE_CROSSINGS = [(3, 30), (5, -10), (5.5, -10), (6.5, 10), (8, -50)]


def crossing_phases(first, middle, last):
    return [(3, -90), (4.4, first), (4.6, first), (5.9, middle), (6.1, middle), (6.65, last), (6.85, last), (8, -170)]


def test_worst_phase_margin_first():
    result = margins(*synthetic(THREE_CROSSINGS, crossing_phases(-150, -110, -120)))
    assert [frequency for frequency, _ in result.unity] == pytest.approx([10 ** 4.5, 1e6, 10 ** 6.75])
    assert [margin for _, margin in result.unity] == pytest.approx([30, 70, 60])
    assert result.pm_deg == pytest.approx(30)
    assert result.pm_last_deg == pytest.approx(60)


def test_worst_phase_margin_last():
    result = margins(*synthetic(THREE_CROSSINGS, crossing_phases(-120, -110, -150)))
    assert [margin for _, margin in result.unity] == pytest.approx([60, 70, 30])
    assert result.pm_deg == pytest.approx(30)
    assert result.pm_last_deg == pytest.approx(30)


# The phase falls through -180 degrees at 10^5.5 Hz, rises through it at
# 10^6.1 and falls again at 10^7, all above the unity crossing at 10^4.5.
TWO_DIPS = [(3, -90), (5.4, -170), (5.6, -190), (6.0, -190), (6.2, -170), (6.9, -170), (7.1, -190), (8, -200)]


def test_worst_gain_margin_last():
    magnitude = [(3, 30), (5, -20), (6.5, -20), (7, -8), (8, -60)]
    result = margins(*synthetic(magnitude, TWO_DIPS))
    assert [frequency for frequency, _ in result.phase] == pytest.approx([10 ** 5.5, 10 ** 6.1, 1e7])
    assert [margin for _, margin in result.phase] == pytest.approx([20, 20, 8])
    assert result.gm_db == pytest.approx(8)


def test_worst_gain_margin_first():
    magnitude = [(3, 30), (5, -20), (5.3, -20), (5.5, -8), (5.7, -20), (7, -20), (8, -60)]
    result = margins(*synthetic(magnitude, TWO_DIPS))
    assert [margin for _, margin in result.phase] == pytest.approx([8, 20, 20])
    assert result.gm_db == pytest.approx(8)


def test_phase_crossing_below_unity_is_not_a_gain_margin():
    # two integrators and a zero: the phase starts near -180 and rises through it at 10^3.5 Hz
    frequency, gain = synthetic([(3, 60), (8, -40)], [(3, -185), (4, -175), (8, -100)])
    result = margins(frequency, gain)
    assert result.fu_hz == pytest.approx(1e6) and result.gm_db is None


# REFUSED SWEEPS

def test_sweep_starting_below_unity():
    frequency, gain = three_poles(gain=0.5)
    with pytest.raises(MeasurementError, match="not above 0 dB"):
        margins(frequency, gain)


def test_sweep_never_crossing_unity():
    frequency, gain = three_poles(frequency=np.logspace(3, 5, 101))
    with pytest.raises(MeasurementError, match="never crosses"):
        margins(frequency, gain)


def test_level_outside_sweep():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        margins(*three_poles(), at=[10])


def test_nan_in_loop_gain():
    frequency, gain = three_poles()
    gain[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        margins(frequency, gain)


# NGSPICE CROSS-CHECK (deck tian_loop.cir)

def deck_return_ratio(frequency):
    s = 2j * np.pi * frequency
    node = 1 / (1 / 200e3 + s * 0.2e-12 + 1 / 100e3 + s * 0.5e-12)
    first = 1 / (1 / 1e6 + s * 10e-12)
    second = 1 / (1 / 20e3 + s * 1e-12)
    feedback = 1 / (1 / 20e3 + s * 0.2e-12)
    output = 1 / (1 / 20e3 + s * 1e-12 + 1 / (feedback + node))
    return 0.5e-6 * first * 1e-3 * second * 1e-3 * output * node / (feedback + node)


def test_ngspice_probe(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.cir")], cwd=tmp_path,
                   capture_output=True, text=True, check=True, timeout=60)
    frequency, voltage_run = read_wrdata(tmp_path / "tian_v.txt", ["v", "i"])
    _, current_run = read_wrdata(tmp_path / "tian_i.txt", ["v", "i"])
    measured = loop_gain(voltage_run["v"], voltage_run["i"], current_run["v"], current_run["i"])

    # wrdata writes 9 digits, which limits L where it is small
    exact = deck_return_ratio(frequency)
    large = np.abs(exact) > 0.01
    assert large.sum() > 150 and deviation(measured[large], exact[large]) < 1e-6

    run = subprocess.run([sys.executable, "-m", "artivo.tian", str(tmp_path / "tian_v.txt"),
                          str(tmp_path / "tian_i.txt"), "--at", "200e3,300e3", "--prefix", "loop"],
                         cwd=ROOT, capture_output=True, text=True, check=True)
    figures = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    expected = margins(frequency, exact, at=[200e3, 300e3])
    assert figures["loop_pm_deg"] == pytest.approx(expected.pm_deg, abs=1e-3)
    assert figures["loop_gm_db"] == pytest.approx(expected.gm_db, abs=1e-3)
    assert figures["loop_l200k_db"] == pytest.approx(expected.levels[200e3], abs=1e-3)
    assert figures["loop_l300k_db"] == pytest.approx(expected.levels[300e3], abs=1e-3)
    assert figures["loop_sign"] == 1


# COMMAND LINE

def test_command_line_refuses_real_vectors(capsys):
    assert main([str(CASES / "wrdata_tran.txt"), str(CASES / "wrdata_tran.txt")]) != 0
    assert "real vectors" in capsys.readouterr().err


def test_command_line_refuses_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e3 1 0 1e3 1 0\n 2e3 1 0 2e3 1\n")
    assert main([str(garbled), str(garbled)]) != 0
    assert "line 2" in capsys.readouterr().err


def test_command_line_refuses_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent_v.txt"), str(tmp_path / "absent_i.txt")]) != 0
    assert "cannot read" in capsys.readouterr().err
