import argparse
import sys

from . import budget as budgets
from . import build as builder
from . import kits, netlist, ngspice, solver
from . import outcap as outcaps
from . import stepstudy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flatnetdrive")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="characterise cells and write Liberty")
    build.add_argument("--kit", action="append", choices=kits.KIT_NAMES,
                       help="kit to build (default: every kit with a signoff configuration)")
    build.add_argument("--cell", action="append", help="build only this cell")
    build.add_argument("--corner", action="append", help="build only this corner")
    build.add_argument("--write", action="append", default=[], metavar="CELL",
                       help="write this cell into the Liberty of the built corners even where "
                            "signoff/pending leaves it out")
    build.add_argument("--jobs", type=int, help="worker processes (default: the core count)")

    bench = commands.add_parser("benchmark", help="time one session and one corner's tables on one core")
    bench.add_argument("--kit", required=True, choices=kits.KIT_NAMES)
    bench.add_argument("--corner", required=True)

    index = commands.add_parser("index", help="refine every arc at the nominal corner and write lib/KIT/index.json")
    index.add_argument("--kit", action="append", choices=kits.KIT_NAMES,
                       help="kit to index (default: every kit with a signoff configuration)")
    index.add_argument("--jobs", type=int, help="worker processes (default: the core count)")

    budget = commands.add_parser("budget", help="split the model's error at the worst points by substitution")
    budget.add_argument("--points", default=str(budgets.POINTS), help="TOML list of points")

    outcap = commands.add_parser("outcap", help="compare the models' output capacitance with an ngspice ac "
                                                "analysis per cell class at every corner")
    outcap.add_argument("--kit", action="append", choices=kits.KIT_NAMES,
                        help="kit to check (default: every kit with a signoff configuration)")
    outcap.add_argument("--corner", action="append", help="check only this corner")
    outcap.add_argument("--jobs", type=int, help="worker processes (default: the core count)")
    outcap.add_argument("--pending", default=str(kits.ROOT / "signoff" / "pending"),
                        help="pending list whose left-out cells are measured without failing the check")

    study = commands.add_parser("step-study", help="moves of the Liberty entries, output-capacitance points and "
                                                   "bench figures between the builds of two current steps")
    study.add_argument("coarse", help="build folder of the coarser step")
    study.add_argument("fine", help="build folder of the step half as large")
    study.add_argument("--kit", required=True, choices=kits.KIT_NAMES)
    study.add_argument("--corner", required=True, action="append")

    pending = commands.add_parser("pending", help="print signoff/pending and refuse accuracy-gate and "
                                                   "output-capacitance miss rows")
    pending.add_argument("--file", default=str(kits.ROOT / "signoff" / "pending"))

    args = parser.parse_args(argv)
    if args.command == "pending":
        return _pending(args.file)
    if args.command == "budget":
        return _budget(args.points)
    if args.command == "step-study":
        try:
            return stepstudy.run(args.coarse, args.fine, args.kit, args.corner)
        except (stepstudy.StudyError, kits.KitError) as error:
            print(f"flatnetdrive: {error}", file=sys.stderr)
            return 2
    if args.command == "outcap":
        return _outcap(args.kit, args.corner, args.pending, args.jobs)
    if args.command == "benchmark":
        try:
            builder.benchmark(args.kit, args.corner)
        except (kits.KitError, builder.BuildError) as error:
            print(f"flatnetdrive: {error}", file=sys.stderr)
            return 2
        return 0
    chosen = args.kit or [k for k in kits.KIT_NAMES if (kits.ROOT / "signoff" / f"{k}.toml").exists()]
    for kit in chosen:
        try:
            if args.command == "build":
                builder.build(kit, cells=args.cell, corners=args.corner, jobs=args.jobs, write=args.write)
            else:
                builder.regenerate_index(kit, jobs=args.jobs)
        except (kits.KitError, builder.BuildError) as error:
            print(f"flatnetdrive: {error}", file=sys.stderr)
            return 2
    return 0


def _budget(path):
    try:
        found = [budgets.error_budget(point) for point in budgets.read_points(path)]
    except (OSError, budgets.BudgetError, kits.KitError, solver.SolverError, ngspice.SpiceError) as error:
        print(f"flatnetdrive: {error}", file=sys.stderr)
        return 2
    print(budgets.budget_table(found))
    for budget in found:
        steps = ", ".join(f"{step} {count}" for step, count in budget.steps.items())
        print(f"{budget.point.name}: measured currents settled in {budget.rounds} rounds; solver steps {steps}")
    return 0


def _outcap(kit_names, corner_names, pending_path, jobs):
    try:
        report = outcaps.run_check(kit_names, corner_names, pending_path, jobs)
    except (OSError, kits.KitError, builder.BuildError, netlist.NetlistError, ngspice.SpiceError,
            outcaps.OutcapError) as error:
        print(f"flatnetdrive: {error}", file=sys.stderr)
        return 2
    print(outcaps.report_table(report))
    path = outcaps.write_report(report)
    print(f"wrote {path}")
    if not report["passed"]:
        print("flatnetdrive: the output capacitance check did not pass", file=sys.stderr)
        return 1
    return 0


def _pending(path):
    try:
        rows = builder.read_pending(path)
        configs = [p for p in (kits.ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml")]
        gates = builder.accuracy_gates(rows, builder.gated_specs(configs))
    except (OSError, builder.BuildError) as error:
        print(f"flatnetdrive: {error}", file=sys.stderr)
        return 2
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    if gates:
        print("flatnetdrive: the pending list holds accuracy-gate rows: " + ", ".join(gates), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
