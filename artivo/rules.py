import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple, Optional

import klayout.db as db

from artivo import MeasurementError

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDSII stream
DISC_POINTS = 256


def layer_numbers():
    """GDS layer and datatype of every layer the rules use (SG13G2 Layout Rules, Section 2)."""
    return {
        "Activ": (1, 0),
        "nSD": (7, 0),
        "nSD:block": (7, 21),
        "Metal1": (8, 0),
        "Metal2": (10, 0),
        "pSD": (14, 0),
        "IND": (27, 0),
        "Metal3": (30, 0),
        "NWell": (31, 0),
        "PWell": (46, 0),
        "PWell:block": (46, 21),
        "Metal4": (50, 0),
        "Metal5": (67, 0),
        "TopMetal2": (134, 0),
    }


class SpacingRule(NamedTuple):
    """Space beside a wide line, from the SG13G2 Layout Rules.

    Sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f for Metal2 to Metal5) and
    5.25 (TM2.bR, not checked within IND regions by its Note 1). A line is
    wide where it is wider than `width`, and the rule applies where the two
    edges run parallel over more than `run`. TM2.bR is a recommended rule in
    the document, and it is held here as a hard one.
    """

    name: str
    layer: str
    width: float  # um, exclusive
    run: float  # um, exclusive
    space: float  # um, minimum
    exempt: str = ""  # layer within which the rule is not checked


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    SpacingRule("M2.e", "Metal2", 0.39, 1.0, 0.24),
    SpacingRule("M2.f", "Metal2", 10.0, 10.0, 0.6),
    SpacingRule("M3.e", "Metal3", 0.39, 1.0, 0.24),
    SpacingRule("M3.f", "Metal3", 10.0, 10.0, 0.6),
    SpacingRule("M4.e", "Metal4", 0.39, 1.0, 0.24),
    SpacingRule("M4.f", "Metal4", 10.0, 10.0, 0.6),
    SpacingRule("M5.e", "Metal5", 0.39, 1.0, 0.24),
    SpacingRule("M5.f", "Metal5", 10.0, 10.0, 0.6),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt="IND"),
)

TIE_DISTANCE = 20.0  # um, LU.b


class RuleResult(NamedTuple):
    rule: str
    violations: int
    worst: Optional[float]  # um
    text: str


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def load(path):
    """Flattened regions of a GDS file's top cell, keyed by layer name, and the database unit.

    Of several top cells, the one named like the file is taken.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: cannot read, no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise MeasurementError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise MeasurementError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from None

    tops = list(layout.top_cells())
    if not tops:
        raise MeasurementError(f"{path}: no top cell")
    named = [cell for cell in tops if cell.name == path.stem]
    if len(tops) > 1 and not named:
        names = ", ".join(cell.name for cell in tops)
        raise MeasurementError(f"{path}: more than one top cell ({names}) and none named {path.stem}")
    top = named[0] if named else tops[0]
    top.flatten(True)
    if top.is_empty():
        raise MeasurementError(f"{path}: top cell {top.name} holds no shapes")

    regions = {name: db.Region(top.shapes(layout.layer(*number)))
               for name, number in layer_numbers().items()}
    return regions, layout.dbu


def disc(radius):
    """Polygon with its vertices on a circle, so it lies just inside the circle."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


def tie_distance(layers, dbu):
    """LU.b, the distance from every part of N+Activ in PWell to a substrate tie.

    SG13G2 Layout Rules, Section 7.2.2 sets at most 20 um, with the derived
    layers of Section 4.2:

    - PWell = NOT (NWell OR PWell:block) OR PWell:drawing
    - nSD = NOT (pSD OR nSD:block) OR nSD:drawing
    - N+Activ = Activ AND nSD
    - substrate tie = (Activ AND pSD) in PWell

    The distance is Euclidean, from any point of N+Activ to the nearest
    point of a tie. Ties are grown by a 256-gon inscribed in the circle, which
    falls short of the radius by at most 2 nm at 20 um, so a marginal part is
    flagged rather than missed. The worst distance is found by bisection to
    one database unit.
    """
    activ = layers["Activ"]
    outside_wells = layers["NWell"] | layers["PWell:block"]

    def in_pwell(region):
        return (region - outside_wells) | (region & layers["PWell"])

    nplus = in_pwell((activ - (layers["pSD"] | layers["nSD:block"])) | (activ & layers["nSD"]))
    ties = in_pwell(activ & layers["pSD"])

    if nplus.is_empty():
        return RuleResult("LU.b", 0, None, "0 violations, no N+Activ in PWell to judge")
    if ties.is_empty():
        return RuleResult("LU.b", nplus.count(), None,
                          f"{counted(nplus.count(), 'violation')}, N+Activ in PWell and no substrate tie")

    def beyond(radius):
        return nplus - ties.minkowski_sum(disc(radius))

    # BISECTION ON THE REACH OF THE TIES
    limit = round(TIE_DISTANCE / dbu)
    far = beyond(limit)
    if far.is_empty():
        low, high = 0, limit
    else:
        extent = (nplus + ties).bbox()
        low, high = limit, 2 * math.ceil(math.hypot(extent.width(), extent.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle

    worst = high * dbu
    return RuleResult("LU.b", far.count(), worst,
                      f"{counted(far.count(), 'violation')}, farthest N+Activ {worst:.3f} um from a substrate tie "
                      f"(max {TIE_DISTANCE:g} um)")


def wide_spacing(layers, rule, dbu):
    """Spaces under `rule.space` between a wide part of a line and any metal of the same layer.

    The wide parts are what survives shrinking the metal by half the width
    and growing it back. Shielding is off in the separation check, because
    the wide parts share their edges with the metal and the coincident edges
    would shield every pair. Each gap is found from both sides when both
    lines are wide, so violations are counted as merged gap markers.
    """
    metal = layers[rule.layer]
    candidates = metal - layers[rule.exempt] if rule.exempt else metal
    half = round(rule.width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    pairs = metal.separation_check(wide, round(rule.space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(rule.run / dbu) + 1, shielded=False)
    count = pairs.polygons().merged().count()
    limits = (f"(min {rule.space:g} um beside lines wider than {rule.width:g} um, "
              f"run over {rule.run:g} um)")
    if count == 0:
        return RuleResult(rule.name, 0, None, f"0 violations {limits}")
    worst = min(pair.distance() for pair in pairs.each()) * dbu
    return RuleResult(rule.name, count, worst, f"{counted(count, 'violation')}, closest {worst:.3f} um {limits}")


def check(path):
    layers, dbu = load(path)
    return [tie_distance(layers, dbu)] + [wide_spacing(layers, rule, dbu) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m artivo.rules",
                                     description="LU.b and the wide-metal spacing rules on drawn GDS files.")
    parser.add_argument("files", nargs="*", metavar="FILE.gds")
    args = parser.parse_args(argv)
    if not args.files:
        print("error: no GDS file given", file=sys.stderr)
        return 1

    violations = failed = 0
    for name in args.files:
        try:
            results = check(name)
        except MeasurementError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        for result in results:
            print(f"{name} {result.rule}: {result.text}")
            violations += result.violations

    verdict = "PASS" if violations == failed == 0 else "FAIL"
    print(f"rules {verdict}: {counted(len(args.files), 'file')}, {counted(violations, 'violation')}, "
          f"{failed} not read")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
