import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from orogen_analog import pdk

# the GDS loader and the layer numbers of the guard-ring and dummy check beside this file
sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout_check
from layout_check import CheckError, load

LAYERS = {**layout_check.LAYERS, "hvi": (75, 20)}
SEARCH = 50.0       # um, the reach of the spacing search


@dataclass
class Result:
    cell: str
    diffusion: float = None     # least spacing of 1.8 V diffusion or tap to the HVI marker, um
    well: float = None          # least spacing of a 1.8 V n-well to an n-well in the marker, um
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses

    def summary(self):
        verdict = "pass" if self.passed else f"FAIL ({len(self.misses)} misses)"
        diffusion = "no 1.8 V diffusion beside HVI" if self.diffusion is None else \
            f"1.8 V diffusion {distance(self.diffusion)} from HVI"
        well = "no 1.8 V n-well beside a thick one" if self.well is None else \
            f"1.8 V n-well {distance(self.well)} from the thick n-wells"
        return f"{self.cell}: {diffusion}, {well}: {verdict}"


def distance(value):
    return f"more than {SEARCH:g} um" if math.isinf(value) else f"{value:.3f} um"


def region(layout, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def least(first, second, dbu):
    """Least edge-to-edge spacing in um between two regions, or None when either is empty."""
    if first.is_empty() or second.is_empty():
        return None
    pairs = first.separation_check(second, round(SEARCH / dbu), False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else math.inf


# CHECK
# 1.8 V diffusion is all that lies outside the HVI marker, and a 1.8 V n-well one that does not touch it.
def check_layout(layout, rules):
    cell = layout.top_cell().name
    dbu = layout.dbu
    result = Result(cell)
    hvi = region(layout, "hvi")
    diffusion = (region(layout, "diff") + region(layout, "tap")).merged()
    wells = region(layout, "nwell")

    crossing = diffusion.interacting(hvi) - diffusion.inside(hvi)
    for polygon in crossing.each():
        box = polygon.bbox()
        result.misses.append(f"{cell}: diffusion at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) "
                             f"crosses the edge of the HVI marker")
    thin = diffusion.not_interacting(hvi)
    result.diffusion = 0.0 if crossing.count() else least(thin, hvi, dbu)
    if result.diffusion is not None and result.diffusion < rules["difftap.23"] - 1e-9:
        result.misses.append(f"{cell}: 1.8 V diffusion lies {result.diffusion:.3f} um from the HVI marker, "
                             f"under difftap.23 ({rules['difftap.23']:g} um)")

    result.well = least(wells.not_interacting(hvi), wells.interacting(hvi), dbu)
    if result.well is not None and result.well < rules["nwell.8"] - 1e-9:
        result.misses.append(f"{cell}: a 1.8 V n-well lies {result.well:.3f} um from an n-well in the HVI marker, "
                             f"under nwell.8 ({rules['nwell.8']:g} um)")
    return result


def check_file(path, kit="sky130"):
    return check_layout(load(path), pdk.rules(kit))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="1.8 V diffusion to HVI (difftap.23) and 1.8 V n-well to thick n-well (nwell.8) spacing")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.gds:
        try:
            result = check_file(path)
        except CheckError as error:
            print(f"hvi_spacing: {path}: {error}", file=sys.stderr)
            return 2
        for miss in result.misses:
            print(miss)
        print(result.summary())
        if not result.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
