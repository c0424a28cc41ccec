import argparse
import sys
from pathlib import Path

from orcanary import layout


def build_cells(args):
    cells = layout.draw_all(args.root, args.cells or None)
    for name, cell in cells.items():
        path = cell.write(Path(args.out, f"{name}.gds"))
        print(f"{name}: {path}")


def build_lef(args):
    from orcanary import lef

    gds = sorted(Path(args.gds).glob("*.gds")) if not args.cells else [Path(args.gds, f"{c}.gds") for c in args.cells]
    if not gds:
        raise FileNotFoundError(f"no GDS in {args.gds}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    lef.write_site(Path(args.out, "site.lef"))
    for path in gds:
        target = Path(args.out, path.stem + ".lef")
        lef.write_cell(path, target, layout.model(args.root, path.stem))
        print(f"{path.stem}: {target}")


def build_liberty(args):
    from orcanary import liberty

    for corner in args.corners:
        target = Path(args.out, f"orcanary__{corner}.lib")
        liberty.write(args.root, corner, Path(args.gds), target)
        print(f"{corner}: {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orcanary")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="draw cell layouts into GDS")
    cells.add_argument("cells", nargs="*")
    cells.add_argument("--root", default=".")
    cells.add_argument("--out", default="build/gds")
    cells.set_defaults(run=build_cells)

    lef = commands.add_parser("lef", help="write LEF abstracts of built GDS")
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--root", default=".")
    lef.add_argument("--gds", default="build/gds")
    lef.add_argument("--out", default="build/lef")
    lef.set_defaults(run=build_lef)

    lib = commands.add_parser("liberty", help="write Liberty files")
    lib.add_argument("--root", default=".")
    lib.add_argument("--corners", nargs="+", default=["tt", "ss"])
    lib.add_argument("--gds", default="build/gds")
    lib.add_argument("--out", default="build/lib")
    lib.set_defaults(run=build_liberty)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (OSError, ValueError, KeyError) as error:
        print(f"orcanary {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
