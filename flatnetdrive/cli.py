import argparse
import sys

from . import build as builder
from . import kits


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flatnetdrive")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise cells and write Liberty")
    build.add_argument("--kit", action="append", choices=kits.KIT_NAMES,
                       help="kit to build (default: every kit with a signoff configuration)")
    build.add_argument("--cell", action="append", help="build only this cell")
    build.add_argument("--corner", action="append", help="build only this corner")
    build.add_argument("--jobs", type=int, help="worker processes (default: the core count)")

    args = parser.parse_args(argv)
    if args.command == "build":
        chosen = args.kit or [k for k in kits.KIT_NAMES
                              if (kits.ROOT / "signoff" / f"{k}.toml").exists()]
        for kit in chosen:
            try:
                builder.build(kit, cells=args.cell, corners=args.corner, jobs=args.jobs)
            except (kits.KitError, builder.BuildError) as error:
                print(f"flatnetdrive: {error}", file=sys.stderr)
                return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
