import os
import sys
from pathlib import Path

from artivo import MeasurementError
from artivo import tian
from artivo.spicedata import nodeset_from_wrdata, run_deck

ROOT = Path(__file__).resolve().parent.parent

OPERATING_POINT = """
.control
optran 1 1 1 50n 40u 5u
op
set wr_vecnames
wrdata operating_point.txt all
.endc
"""


def probe_runs(stem, node, probe):
    """Both AC runs of one Tian probe: the voltage injection, then the current injection."""
    return f"""
.control
alter @vprobe_{probe}[acmag] = 1
ac dec 20 0.01 1g
wrdata {stem}_v.txt v({node}) i(vprobe_{probe})
alter @vprobe_{probe}[acmag] = 0
alter @iprobe_{probe}[acmag] = 1
ac dec 20 0.01 1g
wrdata {stem}_i.txt v({node}) i(vprobe_{probe})
.endc
"""


def simulate(folder, name, control, extra=""):
    return run_deck(folder, name, f"* loop bench, {name}\n"
                                  f".include {os.environ['SIGNOFF_HEADER']}\n"
                                  f".include {os.environ['SIGNOFF_NETLIST']}\n"
                                  f".include {ROOT / 'cells' / 'vic.spice'}\n"
                                  f"{(ROOT / 'benches' / 'loop.cir').read_text()}{extra}\n{control}.end\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # OPERATING POINT
        # Found once, with a supply ramp as the last resort, and then given node
        # by node to both AC decks. The follower probe holds g on 1 F, which
        # stalls ngspice's transient fallback, and every fresh solve may pick
        # another solution.
        simulate(folder, "operating_point", OPERATING_POINT)
        nodeset = nodeset_from_wrdata(folder / "operating_point.txt")

        # PROBES
        # For the follower probe, cground holds g at AC ground, which opens the
        # main loop. It is left out of the other decks: even at 0 F it moved the
        # operating point search at tt, VIN 0.1 V, IOUT 2.5 V.
        for name, node, probe, ground in (("main", "go", "g", ""), ("buffer", "xn", "x", "cground gm 0 1\n")):
            log = simulate(folder, name, probe_runs(name, node, probe), ground + nodeset)
            if "Transient op" in log:
                raise MeasurementError(f"the {name} probe left the given operating point for ngspice's transient fallback")
        for prefix, stem in (("", "main"), ("buffer", "buffer")):
            result = tian.measure(folder / f"{stem}_v.txt", folder / f"{stem}_i.txt", at=(200e3, 300e3))
            for line in tian.report(result, prefix):
                print(line)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
