import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from artivo import MeasurementError
from artivo.spicedata import read_wrdata


def loop_gain(v1, i1, v2, i2):
    """Return ratio L of a loop broken by Tian's probe, from its two AC runs.

    The probe is placed in the loop node, split into sides x and y:

        Vi  x  y  dc 0  ac 1      v(x) - v(y) = Vi
        Ii  0  x  dc 0  ac 0      current from ground into x

    Run 1 has Vi = 1, Ii = 0 and run 2 has Vi = 0, Ii = 1. Each run records
    v = v(x), the node voltage on the side into which Ii flows (the + terminal
    of Vi), and i = i(Vi), the current that enters Vi at x and leaves it at y
    (ngspice's own sign for a voltage source's current).

    The rest of the circuit is a two-port at x and y, with currents into it
    I_x = y11 v_x + y12 v_y and I_y = y21 v_x + y22 v_y. Kirchhoff's laws at
    the probe, I_x + i = Ii and I_y = i, give with S = y11 + y12 + y21 + y22

        v1 = (y12 + y22) / S             v2 = 1 / S
        i1 = (y21 (y12 + y22) - y22 (y11 + y21)) / S
        i2 = (y21 + y22) / S

    and eliminating the four y parameters leaves

        D = 2 (i1 v2 - v1 i2) + v1 + i2 = (y12 + y21) / S
        L = D / (1 - D) = (y12 + y21) / (y11 + y22)

    Transmission across the break is counted in both directions (y12 and
    y21) and each side keeps the loading of the other, so no unilateral loop
    is assumed. The result does not change when the probe is turned round.
    Where every loop passes through the probed node, 1 + L = S / (y11 + y22)
    is the circuit's determinant over that of the same circuit with every
    transmission across the node switched off, so L is the exact return
    ratio of the loop.

    L is the return ratio: real and positive at low frequency for negative
    feedback, and the closed loop goes as 1 / (1 + L). Tian et al. define
    their loop gain T as the negative return ratio, T = -L = 1 / (1 - 1/D).

    Where |L| is small, D is the difference of nearly equal terms. With the
    9 digits that wrdata writes, L holds 1e-6 relative only above -60 dB.
    """
    v1, i1, v2, i2 = np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2)))
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return d / (1 - d)


@dataclass
class Margins:
    unity: list  # (frequency, phase margin in degrees) at every unity-gain crossing
    phase: list  # (frequency, gain margin in dB) at every -180 degree crossing above the first unity crossing
    levels: dict = field(default_factory=dict)  # frequency: |L| in dB
    sign: int = 1  # sign of Re(L) at the lowest frequency

    @property
    def pm_deg(self):
        return min(margin for _, margin in self.unity)

    @property
    def fu_hz(self):
        return self.unity[-1][0]

    @property
    def pm_last_deg(self):
        return self.unity[-1][1]

    @property
    def gm_db(self):
        """Least gain margin, or None when the phase never reaches -180 degrees after the unity crossing."""
        return min((margin for _, margin in self.phase), default=None)


def _crossings(values, level):
    """Indices and fractions at which a sampled curve crosses a level, in either direction."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        step = values[index + 1] - values[index]
        found.append((index, (level - values[index]) / step))
    return found


def _at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def margins(f, L, at=()):
    """Phase and gain margins of a return ratio L sampled at frequencies f.

    The phase is unwrapped from the lowest frequency, where it is taken in
    [-270, 90) degrees. Magnitude in dB and phase are interpolated linearly
    in log frequency. The phase margin, 180 degrees plus the phase, is given
    at every crossing of |L| = 1 in either direction, and pm_deg is the least
    of them. The gain margin, minus |L| in dB, is given at every crossing of
    -180 degrees (or another odd multiple of 180) above the first unity
    crossing, and gm_db is None where the sweep holds no such crossing.
    levels holds |L| in dB at the frequencies `at`. The sign is that of
    Re(L) at the lowest frequency, so the sweep must start below the loop's
    lowest pole.
    """
    f = np.asarray(f, dtype=float)
    L = np.asarray(L, dtype=complex)

    # SWEEP
    if f.ndim != 1 or f.shape != L.shape or len(f) < 2:
        raise MeasurementError(f"frequency and loop gain must be equal 1-D sweeps of 2 or more points, "
                               f"got {f.shape} and {L.shape}")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise MeasurementError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(L)) or np.any(L == 0):
        raise MeasurementError("the loop gain holds zero, NaN or infinite values")
    x = np.log10(f)
    magnitude = 20 * np.log10(np.abs(L))
    phase = np.degrees(np.unwrap(np.angle(L)))
    phase -= 360 * np.floor((phase[0] + 270) / 360)

    # UNITY CROSSINGS
    if magnitude[0] <= 0:
        raise MeasurementError(f"the sweep starts with |L| = {magnitude[0]:.2f} dB, not above 0 dB")
    unity = [(10 ** _at(x, index, fraction), 180 + _at(phase, index, fraction))
             for index, fraction in _crossings(magnitude, 0.0)]
    if not unity:
        raise MeasurementError(f"|L| never crosses 0 dB up to {f[-1]:g} Hz")

    # PHASE CROSSINGS
    first = unity[0][0]
    phase_crossings = []
    turns = range(int(np.ceil((phase.min() + 180) / 360)), int(np.floor((phase.max() + 180) / 360)) + 1)
    for turn in turns:
        for index, fraction in _crossings(phase, 360.0 * turn - 180):
            frequency = 10 ** _at(x, index, fraction)
            if frequency > first:
                phase_crossings.append((frequency, -_at(magnitude, index, fraction)))
    phase_crossings.sort()

    # LEVELS
    levels = {}
    for frequency in at:
        if not f[0] <= frequency <= f[-1]:
            raise MeasurementError(f"{frequency:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
        levels[frequency] = float(np.interp(np.log10(frequency), x, magnitude))

    if L[0].real == 0:
        raise MeasurementError("the loop gain is imaginary at the lowest frequency, so its sign is undefined")
    sign = 1 if L[0].real > 0 else -1
    return Margins(unity, phase_crossings, levels, sign)


def _label(frequency):
    for scale, suffix in ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, "")):
        if frequency >= scale:
            break
    return f"{frequency / scale:g}".replace(".", "p") + suffix


def _frequencies(text):
    try:
        return [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of frequencies: {text}") from None


def read_probe(voltage_run, current_run):
    """Frequency and return ratio of one probe from its two wrdata files, each holding v(x) then i(Vi)."""
    runs = []
    for path in (voltage_run, current_run):
        frequency, vectors = read_wrdata(path, ["v", "i"])
        if not np.iscomplexobj(vectors["v"]):
            raise MeasurementError(f"{path}: holds real vectors, the probe needs complex AC vectors")
        runs.append((frequency, vectors["v"], vectors["i"]))
    (frequency, v1, i1), (frequency_2, v2, i2) = runs
    if not np.array_equal(frequency, frequency_2):
        raise MeasurementError("the two runs were swept over different frequencies")
    return frequency, loop_gain(v1, i1, v2, i2)


def measure(voltage_run, current_run, at=()):
    """Margins of one probe from its two wrdata files."""
    return margins(*read_probe(voltage_run, current_run), at=at)


def report(result, prefix=""):
    """The figures as lines 'name = number'. A missing gain margin is left out, so a row that needs it fails."""
    prefix = f"{prefix}_" if prefix else ""
    lines = [f"{prefix}pm_deg = {result.pm_deg:.3f}", f"{prefix}fu_hz = {result.fu_hz:.6e}"]
    if result.gm_db is not None:
        lines.append(f"{prefix}gm_db = {result.gm_db:.3f}")
    lines += [f"{prefix}l{_label(frequency)}_db = {level:.3f}" for frequency, level in result.levels.items()]
    lines.append(f"{prefix}sign = {result.sign}")
    for number, (frequency, margin) in enumerate(result.unity, start=1):
        lines += [f"{prefix}unity{number}_hz = {frequency:.6e}", f"{prefix}unity{number}_pm_deg = {margin:.3f}"]
    for number, (frequency, margin) in enumerate(result.phase, start=1):
        lines += [f"{prefix}phase{number}_hz = {frequency:.6e}", f"{prefix}phase{number}_gm_db = {margin:.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m artivo.tian",
        description="Loop gain and margins from the two AC runs of one Tian probe. Each file is written "
                    "by 'wrdata FILE v(x) i(Vi)': the probe node voltage first, then the Vi current.")
    parser.add_argument("voltage_run", help="wrdata file of the run with Vi ac=1, Ii ac=0")
    parser.add_argument("current_run", help="wrdata file of the run with Vi ac=0, Ii ac=1")
    parser.add_argument("--at", type=_frequencies, default=[], help="frequencies for |L| in dB, e.g. 200e3,300e3")
    parser.add_argument("--prefix", default="", help="prefix of every figure name")
    args = parser.parse_args(argv)
    try:
        result = measure(args.voltage_run, args.current_run, args.at)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if result.gm_db is None:
        print("gm_db: none, the phase does not cross -180 degrees above the unity crossing within the sweep", file=sys.stderr)
    for line in report(result, args.prefix):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
