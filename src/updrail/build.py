# ---------------------------------------------------------------------------
# build.py  draws every cell of the library into GDS
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from . import cells, template

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="updrail.build")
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
            print(f"updrail.build: {name} is not in {args.cells}", file=sys.stderr)
            return 1
        generator = listed[name].get("generator")
        if generator != "drawer" or name not in cells.DRAWERS:
            print(f"updrail.build: {name} has no drawer (generator {generator!r})", file=sys.stderr)
            return 1
        canvas = cells.DRAWERS[name](t)
        canvas.write(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
