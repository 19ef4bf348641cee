import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from artivo import MeasurementError
from artivo import model
from artivo import thd as thd_measure
from artivo.spicedata import nodeset_from_wrdata, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent

F0 = 100e3                 # thd row: 100 kHz, 500 mV peak about 0.6 V, IOUT at 1.6 V
VIN_DC = 0.6
VIN_PEAK = 0.5
VOUT = 1.6
VIN_POINTS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
VX_POINTS = (0.1, 0.6, 1.1)
VOUT_POINTS = (0.8, 1.6, 2.5)
GATE_SPAN = 0.25           # mirror sweep, below the gate's operating point
GATE_SPAN_UP = 0.35        # and above it, up to where the floor clamp holds g
GATE_STEP = 0.01

SOURCES = """
vdd vdd 0 {vdd}
vpd pd 0 0
vrgnd rgnd 0 0
"""

# The loop is closed through vprobe, which reads the OTA's output current.
# iinject drives g with a current for the loop's own transfers.
CLOSED = SOURCES + """
vin vinsrc 0 dc {vin} ac 0
rin vinsrc vin 1k
vout outsrc 0 {vout}
rout outsrc iout 100
cout iout 0 5p
vprobe go gm 0
iinject 0 gm dc 0 ac 0
xdut vdd 0 vin iout pd rgnd go gm x x vic_open
"""

# The mirror alone: g from vgm, x forced by vx, and VIN 0.2 V above x so that
# the follower is driven fully on and carries the same current at every g.
MIRROR = SOURCES + """
vx x 0 0.6
evin vin offset x 0 1
voffset offset 0 0.2
vout iout 0 {vout}
vgm gm 0 {gate}
vgo go 0 {gate}
xdut vdd 0 vin iout pd rgnd go gm x x vic_open
"""

BIAS = SOURCES.replace("vpd pd 0 0", "vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)") + """
xbias vdd 0 pd pdb ib_ccii ib_ota ib_mir vic_bias
* Loads as in the core: a diode-connected 2u/4u NMOS on each output
xlc ib_ccii ib_ccii 0 0 sg13_hv_nmos w=2u l=4u
xlo ib_ota ib_ota 0 0 sg13_hv_nmos w=2u l=4u
xlm ib_mir ib_mir 0 0 sg13_hv_nmos w=2u l=4u
"""


def inner_nodes():
    """Z and the Cz node, named as the extracted netlist or the schematic names them."""
    extracted = "xota_zz" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "v(xdut.xcore.z)", "v(xdut.xcore.xota_zz)" if extracted else "v(xdut.xcore.xota.zz)"


def simulate(folder, name, circuit, control, netlist=True):
    includes = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    if netlist:
        includes += f".include {ROOT / 'cells' / 'vic.spice'}\n"
    return run_deck(folder, name, f"* model bench, {name}\n{includes}{circuit}\n.control\n{control}\n.endc\n.end\n")


def read_points(path, names):
    """Vectors of a DC or AC run, or one value each for an operating point."""
    _, vectors = read_wrdata(path, names)
    return vectors


# OPERATING POINT
def operating_point(folder, vin, tag):
    """Found with a supply ramp as the last resort, checked to be the running state, and handed node by node
    to the small-signal deck at the same input, as the loop bench does."""
    control = f"""optran 1 1 1 50n 40u 5u
op
set wr_vecnames
wrdata op_{tag}_all.txt all
unset wr_vecnames
wrdata op_{tag}.txt v(gm) v(x) i(vrgnd) i(vout) {" ".join(inner_nodes())}
"""
    simulate(folder, f"op_{tag}", CLOSED.format(vdd="{vdd}", vin=vin, vout=VOUT), control)
    values = read_points(folder / f"op_{tag}.txt", ["vg", "vx", "ir", "iout", "z", "zz"])
    point = {key: float(value[0]) for key, value in values.items()}
    # The running state forces VIN onto x. How well IOUT then follows is the model's to predict.
    if abs(point["vx"] - vin) > 0.01 or not point["ir"] > 0:
        raise MeasurementError(f"the operating point at VIN = {vin} V is not the running state (x at "
                               f"{point['vx']:.3f} V, I(R) {point['ir'] * 1e6:.2f} uA)")
    return nodeset_from_wrdata(folder / f"op_{tag}_all.txt"), point


# LOOP AND X NODE, SMALL SIGNAL
def small_signal(folder):
    """At every input point: VIN driven with the loop closed. At VIN_DC also a current
    injected at g, at the signal's harmonics and over a sweep."""
    harmonics = model.HARMONICS
    vectors = "v(x) v(gm) i(vrgnd) i(vout) i(vprobe) " + " ".join(inner_nodes())
    names = ["vx", "vg", "ir", "iout", "iprobe", "z", "zz"]
    result = {"vin": list(VIN_POINTS), "op": [], "vin_drive": []}
    for index, vin in enumerate(VIN_POINTS):
        nodeset, point = operating_point(folder, vin, index)
        lines = ["alter @vin[acmag] = 1",
                 f"ac lin {harmonics} {F0} {harmonics * F0}",
                 f"wrdata vin_{index}.txt {vectors}"]
        if vin == VIN_DC:
            result["centre"] = point
            lines += ["alter @vin[acmag] = 0", "alter @iinject[acmag] = 1",
                      f"ac lin {harmonics} {F0} {harmonics * F0}",
                      f"wrdata inject.txt {vectors}",
                      "ac dec 20 1k 100meg",
                      f"wrdata inject_sweep.txt {vectors}"]
        log = simulate(folder, f"small_signal_{index}", CLOSED.format(vdd="{vdd}", vin=vin, vout=VOUT) + nodeset,
                       "\n".join(lines))
        if "Transient op" in log:
            raise MeasurementError(f"the small-signal deck at VIN = {vin} V left its given operating point "
                                   "for ngspice's transient fallback")
        result["op"].append(point)
        result["vin_drive"].append(read_points(folder / f"vin_{index}.txt", names))
    frequency, inject = read_wrdata(folder / "inject.txt", names)
    result["inject"] = dict(inject, frequency=frequency)
    frequency, sweep = read_wrdata(folder / "inject_sweep.txt", names)
    result["inject_sweep"] = dict(sweep, frequency=frequency)
    return result


# MIRROR, LARGE SIGNAL
def mirror(folder, gate):
    """DC sweeps of the gate at every x and output level."""
    low, high = gate - GATE_SPAN, gate + GATE_SPAN_UP
    steps = f"vx {VX_POINTS[0]} {VX_POINTS[-1]} {VX_POINTS[1] - VX_POINTS[0]}"
    lines = []
    for index, vout in enumerate(VOUT_POINTS):
        lines += [f"alter vout dc = {vout}",
                  f"dc vgm {low:.4f} {high + GATE_STEP / 2:.4f} {GATE_STEP} {steps}",
                  f"wrdata mirror_{index}.txt i(vx) i(vout) i(vgm) i(vgo)"]
    simulate(folder, "mirror", MIRROR.format(vdd="{vdd}", vout=VOUT, gate=f"{gate:.4f}"), "\n".join(lines))

    gates = np.arange(low, high + GATE_STEP / 2, GATE_STEP)
    curves = {}
    for index, vout in enumerate(VOUT_POINTS):
        _, data = read_wrdata(folder / f"mirror_{index}.txt", ["ix", "iout", "igm", "igo"])
        shape = (len(VX_POINTS), len(gates))
        if data["ix"].size != shape[0] * shape[1]:
            raise MeasurementError(f"mirror_{index}.txt: {data['ix'].size} points, {shape[0] * shape[1]} expected")
        curves[vout] = {key: value.reshape(shape) for key, value in data.items()}
    return gates, curves


# WINDOW CLAMP, LARGE SIGNAL
def window(folder, gate):
    """The Cz node against a DC current into x, which the follower gives up to Z; g held."""
    circuit = MIRROR.replace("vx x 0 0.6\nevin vin offset x 0 1\nvoffset offset 0 0.2\n",
                             f"vin vinsrc 0 dc {VIN_DC}\nrin vinsrc vin 1k\ninject 0 x dc 0\n")
    control = f"""dc inject -16u -1.2u 0.2u
wrdata window_coarse.txt {" ".join(inner_nodes())}
dc inject -1u 1u 0.02u
wrdata window_fine.txt {" ".join(inner_nodes())}
"""
    simulate(folder, "window", circuit.format(vdd="{vdd}", vout=VOUT, gate=f"{gate:.9f}"), control)
    currents, volts = [], []
    for name in ("coarse", "fine"):
        current, data = read_wrdata(folder / f"window_{name}.txt", ["z", "zz"])
        currents.append(current)
        volts.append(data["zz"])
    return np.concatenate(currents), np.concatenate(volts)


# NOISE
def noise(folder, gate):
    circuit = MIRROR.replace("vx x 0 0.6\nevin vin offset x 0 1\nvoffset offset 0 0.2\n",
                             f"vin vinsrc 0 dc {VIN_DC} ac 1\nrin vinsrc vin 1k\n")
    circuit = circuit.replace("vout iout 0 {vout}", "vout outsrc 0 {vout}\nrout outsrc iout 100\ncout iout 0 5p")
    circuit += "hsense sense 0 vout 1\nrsense sense 0 1g\n"
    control = """noise v(sense) vin dec 10 100 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
"""
    simulate(folder, "noise", circuit.format(vdd="{vdd}", vout=VOUT, gate=f"{gate:.6f}"), control)
    frequency, data = read_wrdata(folder / "noise.txt", ["vn"])
    return frequency, data["vn"]


# BIAS START-UP
def bias(folder):
    control = """tran 5n 6u 0 5n
wrdata bias.txt v(ib_ccii) v(ib_ota) v(ib_mir)
"""
    simulate(folder, "bias", BIAS.format(vdd="{vdd}"), control, netlist=False)
    time, data = read_wrdata(folder / "bias.txt", ["ccii", "ota", "mirror"])
    return model.settling_time(time - 1.01e-6, np.vstack(list(data.values())), 0.02)


# TRANSISTOR THD
SIGNAL_LINE = "vin vinsrc 0 dc 0.6 sin(0.6 0.5 100k)"
STEP_LINE = "tran 10n 120u 0 10n"


def thd_deck(header, netlist, frequency=F0):
    """The thd bench's own deck on the given netlists, with its signal and time scaled to
    the frequency: 4 periods to settle and 8 analysed, 1000 steps a period."""
    text = (ROOT / "benches" / "thd.sp").read_text()
    if text.count(SIGNAL_LINE) != 1 or text.count(STEP_LINE) != 1:
        raise MeasurementError("benches/thd.sp no longer holds the signal and tran lines that this bench scales")
    period = 1 / frequency
    text = text.replace(SIGNAL_LINE, f"vin vinsrc 0 dc 0.6 sin(0.6 0.5 {frequency:g})")
    text = text.replace(STEP_LINE, f"tran {period / 1000:g} {12 * period:g} 0 {period / 1000:g}")
    body = "\n".join(line for line in text.splitlines()[1:] if not line.startswith(".include"))
    return (f"* thd bench at {frequency:g} Hz\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'cells' / 'vic.spice'}\n{body}\n")


def transistor_thd(folder):
    run_deck(folder, "transistor_thd", thd_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    time, data = read_wrdata(folder / "thd.txt", ["iout"])
    return thd_measure.thd(time, data["iout"], F0, 8)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # The transistor THD run, the longest, goes beside the block runs, in its
    # own ngspice process; its files (transistor_thd.*, thd.txt) share no
    # name with theirs.
    pool = ThreadPoolExecutor(max_workers=1)
    transistor = pool.submit(transistor_thd, folder)
    try:
        signal = small_signal(folder)
        op = signal["centre"]
        gates, curves = mirror(folder, op["vg"])
        window_current, window_zz = window(folder, op["vg"])
        frequency, density = noise(folder, op["vg"])
        t_bias = bias(folder)

        parameters = model.parameters_from_runs(
            f0=F0, vin_dc=VIN_DC, vin_peak=VIN_PEAK, vout=VOUT, op=op, signal=signal,
            gates=gates, vx_points=VX_POINTS, vout_points=VOUT_POINTS, curves=curves,
            window_current=window_current, window_zz=window_zz,
            noise_frequency=frequency, noise_density=density, t_bias=t_bias)
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        macro = model.Converter.from_file(folder / "parameters.json")

        predicted = macro.thd()
        measured = transistor.result()
        figures = {
            "thd_dbc": predicted.thd_dbc,
            "transistor_thd_dbc": measured.thd_dbc,
            "thd_delta_db": abs(predicted.thd_dbc - measured.thd_dbc),
            "gain_err_pct": macro.gain_error_pct(),
            "vn_nv": macro.noise_nv(10e3),
            "t_wake_us": macro.wake_time() * 1e6,
        }
        for order, (level, transistor) in enumerate(zip(predicted.hd_dbc, measured.hd_dbc), start=2):
            figures[f"hd{order}_dbc"] = level
            figures[f"transistor_hd{order}_dbc"] = transistor
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(wait=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
