import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from artivo import MeasurementError

HARMONICS = 9          # orders of the THD row
POINTS = 512           # samples a period in the harmonic balance
NEWTON_STEPS = 20
SETTLED_TAIL = 0.05     # share of a record that must lie within the tolerance
OFF_SLOPE = 1e-3        # MS counts as off where its slope is below this share of the sweep's largest

REQUIRED = ("f0_hz", "vin_dc", "vin_peak", "vout", "resistor", "follower_current_a", "mirror",
            "loop", "z_clamp", "x_node", "slew_a", "noise", "bias_start_s")


class ModelError(MeasurementError):
    """Raised when the parameters cannot give a model."""


class Spectrum(NamedTuple):
    thd_dbc: float
    fundamental: float
    harmonics: np.ndarray          # complex amplitudes of orders 2 to HARMONICS

    @property
    def hd_dbc(self):
        with np.errstate(divide="ignore"):
            return 20 * np.log10(np.abs(self.harmonics) / self.fundamental)


# COMPLEX VALUES IN JSON
def pack(values):
    values = np.atleast_1d(np.asarray(values, dtype=complex))
    return [[float(value.real), float(value.imag)] for value in values]


def unpack(pairs, name):
    array = np.asarray(pairs, dtype=float)
    if array.ndim != 2 or array.shape[1] != 2:
        raise ModelError(f"parameter {name}: expected a list of [real, imaginary] pairs")
    return array[:, 0] + 1j * array[:, 1]


# SMALL HELPERS
def harmonic_amplitudes(samples, count=HARMONICS):
    """Complex amplitudes of orders 0 to count of samples that hold exactly one period."""
    spectrum = np.fft.rfft(samples) / len(samples)
    spectrum[1:] *= 2
    return spectrum[:count + 1]


def from_harmonics(amplitudes, points=POINTS):
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:len(amplitudes)] = amplitudes
    spectrum[1:] /= 2
    return np.fft.irfft(spectrum * points, points)


def apply_transfer(samples, transfer):
    """A linear transfer given at orders 1 to HARMONICS applied to one period; DC is passed as is."""
    amplitudes = harmonic_amplitudes(samples)
    amplitudes[1:] *= transfer
    return from_harmonics(amplitudes, len(samples))


def spectrum_of(samples):
    amplitudes = harmonic_amplitudes(samples)
    fundamental = abs(amplitudes[1])
    if not fundamental > 0:
        raise ModelError("the predicted output has no fundamental")
    harmonics = amplitudes[2:]
    thd_dbc = 10 * math.log10(np.sum(np.abs(harmonics) ** 2) / fundamental ** 2)
    return Spectrum(thd_dbc, fundamental, harmonics)


def settling_time(time, curves, tolerance):
    """Time after which every curve stays within tolerance (relative) of its last value."""
    time = np.asarray(time, dtype=float)
    curves = np.atleast_2d(np.asarray(curves, dtype=float))
    if curves.shape[1] != time.size or time.size < 2:
        raise ModelError("settling_time: time and curves must have the same length")
    latest = time[0]
    for curve in curves:
        final = curve[-1]
        if final == 0:
            raise ModelError("settling_time: a curve ends at zero")
        outside = np.nonzero(np.abs(curve / final - 1) > tolerance)[0]
        if outside.size:
            if time[outside[-1]] > time[0] + (1 - SETTLED_TAIL) * (time[-1] - time[0]):
                raise ModelError("settling_time: a curve has not settled before the last 5% of the record")
            latest = max(latest, time[outside[-1] + 1])
    return float(latest - time[0]) if latest > time[0] else 0.0


def first_order_settling(crossover_hz, tolerance=0.01):
    """Settling time of a loop with one dominant pole at its crossover."""
    if not crossover_hz > 0:
        raise ModelError("the loop has no crossover")
    return math.log(1 / tolerance) / (2 * math.pi * crossover_hz)


def crossover(frequency, gain):
    """First frequency at which the magnitude of gain falls through 1 (log interpolation)."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not below.size:
        raise ModelError("the loop gain never falls through 1 in the swept range")
    index = below[0]
    x0, x1 = np.log(frequency[index]), np.log(frequency[index + 1])
    y0, y1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def least_squares_slope(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    return float(np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# PARAMETERS FROM THE BLOCK RUNS
def parameters_from_runs(f0, vin_dc, vin_peak, vout, op, signal, gates, vx_points, vout_points, curves,
                         window_current, window_zz, noise_frequency, noise_density, t_bias):
    """The model's parameters, named, from what the model bench's block runs printed.

    curves[vout] holds, for every x voltage and gate voltage, the x source's
    current (ix), the output current (iout), the gate source's (igm) and the
    OTA's (igo). The top of the gate sweep, where MS is off, is the zero of
    I(MSC) and of its copy. Nearer VDD the cascode gate's clamp lets MOC
    conduct backwards from IOUT into the pedestal on od, so VDD cannot serve.
    """
    gates = np.asarray(gates, dtype=float)
    supply, copy, gate_current, slew = {}, {}, {}, []
    for level in vout_points:
        data = curves[level]
        for name in ("ix", "iout"):
            top_slope = np.max(np.abs(data[name][:, -1] - data[name][:, -2])) / (gates[-1] - gates[-2])
            bottom_slope = np.max(np.abs(data[name][:, 1] - data[name][:, 0])) / (gates[1] - gates[0])
            if not top_slope < OFF_SLOPE * bottom_slope:
                raise ModelError(f"MS is not off at the top of the gate sweep ({gates[-1]:.3f} V, IOUT at {level} V)")
        supply[level] = data["ix"] - data["ix"][:, -1:]
        copy[level] = data["iout"] - data["iout"][:, -1:]
        gate_current[level] = -data["igm"]
        slew.append(np.median(np.abs(data["igo"])))
    mirror = {"gate_v": gates.tolist(), "vx_v": list(vx_points), "vout_v": list(vout_points),
              "supply_a": [supply[level].tolist() for level in vout_points],
              "copy_a": [copy[level].tolist() for level in vout_points],
              "gate_a": [gate_current[level].tolist() for level in vout_points]}

    table = MirrorTable(mirror)
    index = list(vout_points).index(vout)
    resistor = [point["vx"] / point["ir"] for point in signal["op"]]
    supply_at_op = table.supply(op["vg"], op["vx"], index)
    follower = op["ir"] - supply_at_op

    # Loop transfers, current injected at g with VIN held: at the signal's
    # harmonics and over a sweep, merged into one table
    slope = table.supply_slope(op["vg"], op["vx"], index)
    copy_slope = table.copy_slope(op["vg"], op["vx"], index)
    frequency = np.concatenate([signal["inject"]["frequency"], signal["inject_sweep"]["frequency"]])
    run = {key: np.concatenate([signal["inject"][key], signal["inject_sweep"][key]])
           for key in ("vg", "ir", "iout", "iprobe", "z", "zz")}
    order = np.argsort(frequency)
    keep = order[np.concatenate([[True], np.diff(frequency[order]) > 1e-6 * frequency[order][1:]])]
    frequency = frequency[keep]
    run = {key: value[keep] for key, value in run.items()}
    supply_change = slope * run["vg"]
    iz = supply_change - run["ir"]
    ota = run["iprobe"] / run["z"]
    series = (run["z"] - run["zz"]) / iz
    node = iz / run["zz"]
    gate = (run["iprobe"] + 1.0) / run["vg"]
    residual = (run["iout"] - copy_slope * run["ir"]) / (supply_change - run["ir"])
    at_signal = np.nonzero(np.isclose(frequency, f0))[0]
    if not at_signal.size:
        raise ModelError("the small-signal runs hold no point at the signal's frequency")
    residual_f0 = residual[at_signal[0]]

    # What x draws that does not come back at the output, from VIN driven
    excess = []
    for point, drive in zip(signal["op"], signal["vin_drive"]):
        point_slope = table.supply_slope(point["vg"], point["vx"], index)
        point_copy = table.copy_slope(point["vg"], point["vx"], index)
        moved = point_slope * drive["vg"]
        rest = drive["iout"] - residual_f0 * moved - (point_copy - residual_f0) * drive["ir"]
        excess.append(rest[0] / drive["vx"][0])

    return {
        "f0_hz": f0, "vin_dc": vin_dc, "vin_peak": vin_peak, "vout": vout,
        "resistor": {"vin_v": [point["vx"] for point in signal["op"]], "ohm": resistor},
        "follower_current_a": follower,
        "mirror": mirror,
        "slew_a": float(min(slew)),
        "loop": {"frequency_hz": frequency.tolist(), "ota_s": pack(ota), "series_ohm": pack(series),
                 "node_s": pack(node), "gate_s": pack(gate), "residual": pack(residual)},
        "z_clamp": window_table(window_current, window_zz, op["z"], op["zz"]),
        "x_node": {"vin_v": [point["vx"] for point in signal["op"]], "excess_s": pack(excess)},
        "noise": {"frequency_hz": list(map(float, noise_frequency)), "output_a": list(map(float, noise_density))},
        "bias_start_s": t_bias,
    }


def window_table(current, zz, z_op, zz_op):
    """The window clamp's current against the Cz node, from the DC sweep, as a rising table
    referred to the operating point. Points where zz no longer rises (a clamp hard on) are dropped."""
    order = np.argsort(current)
    current, zz = np.asarray(current, dtype=float)[order], np.asarray(zz, dtype=float)[order]
    keep = [0]
    for index in range(1, current.size):
        if zz[index] > zz[keep[-1]] + 1e-6:
            keep.append(index)
    current, zz = current[keep], zz[keep]
    offset = np.interp(zz_op, zz, current)
    return {"zz_v": zz.tolist(), "current_a": (current - offset).tolist(), "z_op_v": z_op, "zz_op_v": zz_op}


class MirrorTable:
    """The supply mirror's static tables: I(MSC), the copy and the gate current against Vg and Vx."""

    def __init__(self, mirror):
        self.gate = np.asarray(mirror["gate_v"], dtype=float)
        self.vx = np.asarray(mirror["vx_v"], dtype=float)
        self.vout = np.asarray(mirror["vout_v"], dtype=float)
        shape = (self.vout.size, self.vx.size, self.gate.size)
        if self.gate.size < 4 or np.any(np.diff(self.gate) <= 0) or self.vx.size < 1 or np.any(np.diff(self.vx) <= 0):
            raise ModelError("parameter mirror: the gate and x voltages must rise, with 4 or more gate points")
        self.splines = {}
        for name in ("supply_a", "copy_a", "gate_a"):
            array = np.asarray(mirror[name], dtype=float)
            if array.shape != shape:
                raise ModelError(f"parameter mirror.{name}: shape {array.shape}, expected {shape}")
            if not np.all(np.isfinite(array)):
                raise ModelError(f"parameter mirror.{name}: holds a value that is not finite")
            self.splines[name] = [[CubicSpline(self.gate, row) for row in array[level]]
                                  for level in range(self.vout.size)]

    def _read(self, name, gate, vx, level):
        """Cubic spline along the gate, Lagrange polynomial through the x voltages."""
        gate = np.asarray(gate, dtype=float)
        vx = np.broadcast_to(np.asarray(vx, dtype=float), gate.shape)
        if np.any(gate < self.gate[0]) or np.any(gate > self.gate[-1]):
            raise ModelError(f"gate voltage {float(np.min(gate)):.3f} to {float(np.max(gate)):.3f} V "
                             f"leaves the mirror table ({self.gate[0]:.3f} to {self.gate[-1]:.3f} V)")
        rows = [spline(gate) for spline in self.splines[name][level]]
        values = np.zeros(gate.shape)
        for index, row in enumerate(rows):
            weight = np.ones(gate.shape)
            for other, volts in enumerate(self.vx):
                if other != index:
                    weight = weight * (vx - volts) / (self.vx[index] - volts)
            values = values + weight * row
        return float(values) if values.ndim == 0 else values

    def supply(self, gate, vx, level):
        return self._read("supply_a", gate, vx, level)

    def copy(self, gate, vx, level):
        return self._read("copy_a", gate, vx, level)

    def gate_current(self, gate, vx, level):
        return self._read("gate_a", gate, vx, level)

    def _slope(self, name, gate, vx, level, step=1e-3):
        return float((self._read(name, gate + step, vx, level) - self._read(name, gate - step, vx, level)) / (2 * step))

    def supply_slope(self, gate, vx, level):
        """Transconductance of MS at the gate, dI(MSC)/dVg (negative: a lower gate gives more current)."""
        return self._slope("supply_a", gate, vx, level)

    def copy_slope(self, gate, vx, level):
        """Copy ratio dI(MOC)/dI(MSC) at the gate."""
        return self._slope("copy_a", gate, vx, level) / self.supply_slope(gate, vx, level)

    def gate_for(self, current, vx, level):
        """The gate voltage at which MS delivers a current to x."""
        low, high = self.gate[0], self.gate[-1]
        error = lambda gate: float(self.supply(gate, vx, level) - current)
        if error(low) * error(high) > 0:
            raise ModelError(f"no gate voltage in the mirror table gives {current * 1e6:.2f} uA at x = {vx:.2f} V")
        return brentq(error, low, high, xtol=1e-9)


class Converter:
    """The converter at one corner, from its parameter file.

    With I(MSC) the current that the supply mirror delivers to x and
    I(F) = VIN/R - I(MSC) the follower's share of the resistor current,

        IOUT = M(Vg, Vx) + (k - T1) I(F) + Ie(Vx)

    M is the mirror's static copy and k its slope, T1 the residual transfer of
    a current moved from MS to the follower, and Ie the current drawn at x
    that the output does not see. The loop through Z, the OTA and the gate
    bus sets Vg (solve_gate).
    """

    def __init__(self, parameters):
        missing = [name for name in REQUIRED if name not in parameters]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        try:
            self.f0 = float(parameters["f0_hz"])
            self.vin_dc = float(parameters["vin_dc"])
            self.vin_peak = float(parameters["vin_peak"])
            self.vout = float(parameters["vout"])
            self.follower = float(parameters["follower_current_a"])
            self.slew = float(parameters["slew_a"])
            self.bias_start = float(parameters["bias_start_s"])
            resistor = parameters["resistor"]
            self.resistor_vin = np.asarray(resistor["vin_v"], dtype=float)
            self.resistor_ohm = np.asarray(resistor["ohm"], dtype=float)
            loop = parameters["loop"]
            self.loop_frequency = np.asarray(loop["frequency_hz"], dtype=float)
            self.loop_ota = unpack(loop["ota_s"], "loop.ota_s")
            self.loop_series = unpack(loop["series_ohm"], "loop.series_ohm")
            self.loop_node = unpack(loop["node_s"], "loop.node_s")
            self.loop_gate = unpack(loop["gate_s"], "loop.gate_s")
            self.loop_residual = unpack(loop["residual"], "loop.residual")
            window = parameters["z_clamp"]
            self.z_op = float(window["z_op_v"])
            self.zz_op = float(window["zz_op_v"])
            zz = np.asarray(window["zz_v"], dtype=float)
            current = np.asarray(window["current_a"], dtype=float)
            x_node = parameters["x_node"]
            self.excess_vin = np.asarray(x_node["vin_v"], dtype=float)
            self.excess = unpack(x_node["excess_s"], "x_node.excess_s")
            noise = parameters["noise"]
            self.noise_frequency = np.asarray(noise["frequency_hz"], dtype=float)
            self.noise_output = np.asarray(noise["output_a"], dtype=float)
            self.mirror = MirrorTable(parameters["mirror"])
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"garbled parameter: {error!r}") from None

        checks = {
            "resistor": self.resistor_vin.size == self.resistor_ohm.size >= 2 and np.all(self.resistor_ohm > 0),
            "loop": (self.loop_frequency.size == self.loop_ota.size == self.loop_gate.size == self.loop_series.size
                     == self.loop_node.size == self.loop_residual.size >= 2
                     and np.all(np.diff(self.loop_frequency) > 0)),
            "z_clamp": zz.size == current.size >= 4 and np.all(np.diff(zz) > 0) and np.all(np.diff(current) >= 0),
            "x_node": self.excess_vin.size == self.excess.size >= 2,
            "noise": self.noise_frequency.size == self.noise_output.size >= 2,
            "values": all(np.all(np.isfinite(values)) for values in (
                self.resistor_ohm, self.loop_ota, self.loop_gate, self.loop_residual, self.loop_series,
                self.loop_node, zz, current, [self.z_op, self.zz_op],
                self.excess, self.noise_output, [self.f0, self.follower, self.slew, self.bias_start])),
        }
        failed = [name for name, passed in checks.items() if not passed]
        if failed:
            raise ModelError(f"parameters out of shape or not finite: {', '.join(failed)}")
        self.z_clamp = PchipInterpolator(zz, current, extrapolate=True)
        if self.vout not in self.mirror.vout:
            raise ModelError(f"the mirror table has no sweep at the output level {self.vout} V")
        self.level = int(np.nonzero(self.mirror.vout == self.vout)[0][0])

    @classmethod
    def from_file(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"{path}: cannot read the parameter file ({error.strerror})") from None
        try:
            parameters = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not a parameter file ({error.msg}, line {error.lineno})") from None
        if not isinstance(parameters, dict):
            raise ModelError(f"{path}: not a parameter file (no table at the top)")
        return cls(parameters)

    def transfer(self, values, frequency):
        """A small-signal transfer of the loop table at the given frequencies."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency < self.loop_frequency[0]) or np.any(frequency > self.loop_frequency[-1]):
            raise ModelError(f"{float(np.max(frequency)):g} Hz lies outside the small-signal runs "
                             f"({self.loop_frequency[0]:g} to {self.loop_frequency[-1]:g} Hz)")
        scale = np.log(self.loop_frequency)
        return (np.interp(np.log(frequency), scale, values.real)
                + 1j * np.interp(np.log(frequency), scale, values.imag))

    def harmonics(self, frequency):
        return frequency * np.arange(1, HARMONICS + 1)

    # STATIC PARTS
    def resistance(self, vx):
        return np.interp(vx, self.resistor_vin, self.resistor_ohm)

    def resistor_current(self, vx):
        return vx / self.resistance(vx)

    def excess_current(self, vx, slope):
        """Current from x that misses the output: the conductance part integrated from VIN's centre,
        and the capacitance part times dVx/dt (both as seen at 100 kHz)."""
        order = np.argsort(self.excess_vin)
        volts, admittance = self.excess_vin[order], self.excess[order]
        conductance = CubicSpline(volts, admittance.real)
        capacitance = np.interp(vx, volts, admittance.imag / (2 * math.pi * self.f0))
        return conductance.antiderivative()(vx) - conductance.antiderivative()(self.vin_dc) + capacitance * slope

    def static_output(self, vin, level=None):
        """IOUT at DC: the follower carries its operating current and MS the rest of the resistor current."""
        level = self.level if level is None else level
        output = []
        for volts in np.atleast_1d(np.asarray(vin, dtype=float)):
            gate = self.mirror.gate_for(float(self.resistor_current(volts)) - self.follower, volts, level)
            output.append(float(self.mirror.copy(gate, volts, level)) + self.follower
                          + float(self.excess_current(volts, 0.0)))
        return np.asarray(output)

    def gain_error_pct(self, vin=np.linspace(0.1, 1.1, 11)):
        """Worst slope error of IOUT over VIN against 1/R at each output level, signed, in percent."""
        vin = np.asarray(vin, dtype=float)
        conductance = least_squares_slope(vin, self.resistor_current(vin))
        return worst([100 * (least_squares_slope(vin, self.static_output(vin, level)) / conductance - 1)
                      for level in range(self.mirror.vout.size)])

    # LOOP AT THE SIGNAL
    def _waveforms(self, vin_dc, vin_peak, frequency):
        phase = 2 * math.pi * np.arange(POINTS) / POINTS
        vx = vin_dc + vin_peak * np.sin(phase)
        slope = vin_peak * 2 * math.pi * frequency * np.cos(phase)
        return vx, slope, self.resistor_current(vx)

    def _signal(self, vin_dc, vin_peak, frequency):
        return (self.vin_dc if vin_dc is None else vin_dc, self.vin_peak if vin_peak is None else vin_peak,
                self.f0 if frequency is None else frequency)

    def solve_gate(self, vin_dc=None, vin_peak=None, frequency=None):
        """Periodic gate voltage at the signal: harmonic balance of the loop around the mirror.

        The follower's excess over its operating current leaves Z (iz = If0 - If).
        At zz, the node of Cz, it charges Yzz and feeds the window clamp's
        static current. Z sits Zs above zz, the OTA turns Z into its output
        current Gm * Z, and the gate bus takes that current through Yg and the
        floor clamp's static current. Yzz and Yg are used less the static
        clamps' own slopes, which the tables carry. Order 0 holds the OTA's
        mean current at the gate's static current and the clamp's mean current
        at the mean of iz.
        """
        vin_dc, vin_peak, frequency = self._signal(vin_dc, vin_peak, frequency)
        vx, _, resistor = self._waveforms(vin_dc, vin_peak, frequency)
        orders = np.concatenate([[self.loop_frequency[0]], self.harmonics(frequency)])
        ota = self.transfer(self.loop_ota, orders)
        series = self.transfer(self.loop_series, orders)
        operating_gate = self.mirror.gate_for(float(self.resistor_current(vin_dc)) - self.follower, vin_dc,
                                              self.level)
        gate_bus = self.transfer(self.loop_gate, orders[1:]) - self.mirror._slope(
            "gate_a", operating_gate, vin_dc, self.level)
        node = self.transfer(self.loop_node, orders[1:]) - self.z_clamp.derivative()(self.zz_op)
        gate_static = float(self.mirror.gate_current(operating_gate, vin_dc, self.level))
        count = HARMONICS + 1

        def waveform(values):
            return from_harmonics(np.concatenate([[values[0]], values[1::2] + 1j * values[2::2]]))

        def balance(values):
            gate, zz = waveform(values[:2 * count - 1]), waveform(values[2 * count - 1:])
            follower = resistor - self.mirror.supply(gate, vx, self.level)
            iz = harmonic_amplitudes(self.follower - follower)
            gate_h = harmonic_amplitudes(gate)
            zz_h = harmonic_amplitudes(zz)
            clamp_z = harmonic_amplitudes(self.z_clamp(zz))
            clamp_g = harmonic_amplitudes(self.mirror.gate_current(gate, vx, self.level))
            z = zz_h + series * iz
            z_error = np.concatenate([[clamp_z[0] - iz[0]], node * zz_h[1:] + clamp_z[1:] - iz[1:]])
            g_error = np.concatenate([[ota[0] * (z[0] - self.z_op) - (clamp_g[0] - gate_static)],
                                      ota[1:] * z[1:] - gate_bus * gate_h[1:] - clamp_g[1:]])
            parts = []
            for error in (g_error, z_error):
                parts += [[error[0].real], np.column_stack([error[1:].real, error[1:].imag]).ravel()]
            return 1e6 * np.concatenate(parts)

        # Newton's method from the quasi-static gate, which ignores the loop's lag
        quasi_static = np.array([self.mirror.gate_for(float(current) - self.follower, float(volts), self.level)
                                 for current, volts in zip(resistor, vx)])
        start = harmonic_amplitudes(quasi_static)
        values = np.concatenate([[start[0].real], np.column_stack([start[1:].real, start[1:].imag]).ravel(),
                                 [self.zz_op], np.zeros(2 * HARMONICS)])
        step = 1e-7
        for _ in range(NEWTON_STEPS):
            error = balance(values)
            if np.max(np.abs(error)) < 1e-9:
                return waveform(values[:2 * count - 1])
            jacobian = np.column_stack([(balance(values + step * unit) - error) / step
                                        for unit in np.eye(values.size)])
            values = values - np.linalg.solve(jacobian, error)
        raise ModelError(f"the loop's harmonic balance did not converge in {NEWTON_STEPS} steps "
                         f"(largest error {np.max(np.abs(balance(values))):.3g} uA)")

    def output(self, vin_dc=None, vin_peak=None, frequency=None):
        """One period of IOUT at the signal, sampled at POINTS instants."""
        vin_dc, vin_peak, frequency = self._signal(vin_dc, vin_peak, frequency)
        gate = self.solve_gate(vin_dc, vin_peak, frequency)
        vx, slope, resistor = self._waveforms(vin_dc, vin_peak, frequency)
        residual = self.transfer(self.loop_residual, self.harmonics(frequency))
        supply = self.mirror.supply(gate, vx, self.level)
        copy = self.mirror.copy(gate, vx, self.level)
        copy_slope = self.mirror.copy_slope(float(np.mean(gate)), vin_dc, self.level)
        follower_copy = apply_transfer(resistor - supply, copy_slope - residual)
        return copy + follower_copy + self.excess_current(vx, slope)

    def thd(self, vin_dc=None, vin_peak=None, frequency=None):
        return spectrum_of(self.output(vin_dc, vin_peak, frequency))

    # NOISE
    def noise_nv(self, frequency):
        """Input-referred noise density: the output noise current of the core with g held, times R.
        With the loop closed, the noise of g and of the OTA reaches MS and MO alike and cancels."""
        density = np.exp(np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_output)))
        return float(1e9 * density * self.resistance(self.vin_dc))

    # WAKE-UP
    def loop_crossover(self, vin):
        gate = self.mirror.gate_for(float(self.resistor_current(vin)) - self.follower, vin, self.level)
        slope = self.mirror.supply_slope(gate, vin, self.level)
        impedance = self.loop_series + 1 / self.loop_node
        return crossover(self.loop_frequency, self.loop_ota * impedance * slope / self.loop_gate)

    def wake_time(self, vin=1.0):
        """Bias start-up, then the OTA slewing g at its full current from where the floor clamp
        leaves it, then the loop settling to 1% at its crossover."""
        final = self.mirror.gate_for(float(self.resistor_current(vin)) - self.follower, vin, self.level)
        clamp = self.mirror.gate_current(self.mirror.gate, vin, self.level)
        handed = np.nonzero(clamp < 0.1 * self.slew)[0]
        start = self.mirror.gate[handed[-1]] if handed.size else self.mirror.gate[-1]
        capacitance = self.transfer(self.loop_gate, self.f0)[0].imag / (2 * math.pi * self.f0)
        slewing = max(start - final, 0.0) * capacitance / self.slew
        return self.bias_start + slewing + first_order_settling(self.loop_crossover(vin))
