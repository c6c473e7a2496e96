# ---------------------------------------------------------------------------
# build.py  cell drawers by name, and the GDS of every cell
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from updrail import template
from updrail.layout import converters, flipflop, gates, plain

ROOT = template.ROOT

DRAWERS = {
    "tap_1":        plain.tap_1,
    "inv_2":        plain.inv_2,
    "ddpl_nand2_1": gates.ddpl_nand2_1,
    "ddpl_xor2_1":  gates.ddpl_xor2_1,
    "cmos2ddpl_1":  converters.cmos2ddpl_1,
    "ddpl_dff_1":   flipflop.ddpl_dff_1,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.layout.build")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--cells", default=str(ROOT / "cells" / "cells.toml"))
    parser.add_argument("--template", default=str(template.DEFAULT))
    parser.add_argument("names", nargs="*")
    args = parser.parse_args(argv)

    t = template.load(args.template)
    listed = tomllib.loads(Path(args.cells).read_text())
    names = args.names or sorted(listed)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in listed:
            print(f"updrail.layout.build: {name} is not in {args.cells}", file=sys.stderr)
            return 1
        generator = listed[name].get("generator")
        if generator != "drawer" or name not in DRAWERS:
            print(f"updrail.layout.build: {name} has no drawer (generator {generator!r})", file=sys.stderr)
            return 1
        canvas = DRAWERS[name](t)
        canvas.write(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
