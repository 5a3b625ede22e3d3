import argparse
import sys
from pathlib import Path

from .. import circuit, pdk, tables
from . import level_shifter, ota
from .common import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orogen_analog.sizing")
    parser.add_argument("--limits", default="signoff/ota.limits.toml", type=Path)
    parser.add_argument("--shifter-limits", default="signoff/level_shifter.limits.toml", type=Path)
    parser.add_argument("--out", default="designs", type=Path)
    args = parser.parse_args(argv)
    try:
        records = [(design, ota.HEADER) for design in ota.size(args.limits)]
        records.append((level_shifter.design(args.shifter_limits), level_shifter.HEADER))
    except (SizingError, circuit.CircuitError, pdk.PdkError, tables.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for design, header in records:
        path = args.out / f"{design['cell']}.toml"
        path.write_text(circuit.dumps(design, header))
        print(path)
    return 0


sys.exit(main())
