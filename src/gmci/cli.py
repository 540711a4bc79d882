# =============================================================================
# cli.py  the gmci command
# =============================================================================

import argparse
import sys

from gmci.cases import CaseError, add_case_parser
from gmci import design
from gmci.design import SizingError, build_dir, committed_sizing, sizing_path
from gmci.spice import SpiceError


def _reads(name):
    print(f"sizing: {sizing_path(name).relative_to(design.ROOT)}")


def cmd_netlist(args):
    from gmci.netlist import write_netlists
    _reads(args.case)
    for path in write_netlists(args.case):
        print(path.relative_to(design.ROOT))


def cmd_benches(args):
    from gmci.netlist import write_benches
    _reads(args.case)
    for path in write_benches(args.case, build_dir(args.case) / "benches"):
        print(path.relative_to(design.ROOT))


def cmd_layout(args):
    from gmci.layout.opamp import write_layout
    _reads(args.case)
    for path in write_layout(args.case):
        print(path.relative_to(design.ROOT))


def cmd_tables(args):
    from gmci.gmid import build
    build(jobs=args.jobs, force=args.force, report=print)


def cmd_size(args):
    from gmci.cases import load_case
    from gmci.sizing_file import write
    case = load_case(args.case)
    path, _, pixel = write(case, report=print)
    print(f"written: {path.relative_to(design.ROOT)}")
    committed = committed_sizing(case.name)
    if committed.is_file():
        print(f"note: gmci netlist {case.name} reads the committed "
              f"{committed.relative_to(design.ROOT)}, which only make reference-sizing rewrites")
    for name in ("vref_v", "c1_pf", "c2_pf", "switch_width_um", "eta", "gain_db_least",
                 "swing_v", "well_e", "rejection_db", "rejection_db_weak_switch",
                 "supply_ua_tt"):
        print(f"{name:26s} {pixel.figures[name]:.4g}")


def cmd_prove(args):
    from gmci.cases import load_case
    from gmci.proof import prove
    result = prove(load_case(args.case), keep=args.keep, report=print)
    print(result.report())
    return 0 if result.met else 1


def cmd_windows(args):
    from gmci.cases import load_case
    from gmci.windows import format_responses, write_windows
    case = load_case(args.case)
    try:
        path, found = write_windows(case)
    except ValueError as error:
        print(f"gmci: {case.name}: {error}", file=sys.stderr)
        return 2
    print(path.relative_to(design.ROOT) if path.is_relative_to(design.ROOT) else path)
    print(format_responses(found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmci", description="GMCI pixel sizing tool")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, func, text in (("netlist", cmd_netlist, "render the cell netlists"),
                             ("benches", cmd_benches, "render the benches"),
                             ("layout", cmd_layout, "draw the cell layouts")):
        command = sub.add_parser(name, help=text)
        command.add_argument("case", help="sized name: design/NAME/sizing.toml where it is "
                                          "committed, else build/NAME/sizing.toml")
        command.set_defaults(func=func)

    tables = sub.add_parser("tables", help="build the gm/ID tables under build/gmid")
    tables.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once (default: the free cores)")
    tables.add_argument("--force", action="store_true", help="rebuild cached tables")
    tables.set_defaults(func=cmd_tables)

    size = sub.add_parser("size", help="size the pixel for a case into build/NAME/sizing.toml")
    size.add_argument("case", help="case file, or a name in tests/cases")
    size.set_defaults(func=cmd_size)

    proof = sub.add_parser("prove", help="hold a case's predictions to ngspice at tt and ss_cold")
    proof.add_argument("case", help="case file, or a name in tests/cases")
    proof.add_argument("--keep", help="folder to keep the runs in (default: a temporary one)")
    proof.set_defaults(func=cmd_prove)

    windows = sub.add_parser("windows", help="plot the transmission window of a case")
    windows.add_argument("case", help="case file, or a name in tests/cases")
    windows.set_defaults(func=cmd_windows)

    add_case_parser(sub)
    args = parser.parse_args(argv)
    try:
        status = args.func(args)
    except (CaseError, SizingError, SpiceError) as error:
        print(f"gmci: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
