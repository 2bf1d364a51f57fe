"""ogris: the command line of the OGRIS cell library."""
import argparse
import sys

from . import cells as registry

NOT_YET = {}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ogris", description="OGRIS upset-tolerant cell library for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="{build,qcrit,compare,mc,lib,datasheet,goals}")
    b = sub.add_parser("build", help="netlist, layout, kit DRC and kit LVS of one cell or all")
    b.add_argument("cell", nargs="*", help="cell names, full (ogris_cmos_inv_x1) or short (inv_x1)")
    b.add_argument("--all", action="store_true", help="every cell, plus the abutment array")
    b.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")
    lb = sub.add_parser("lib", help="write per-cell LEF (lib/lef) and per-corner Liberty (lib/liberty)")
    lb.add_argument("--out", default=None, help="LEF output folder (default: lib/lef in the repository)")
    lb.add_argument("--corners", default="tt,ss,ff", help="Liberty corners, comma-separated (tt, ss, ff, sf, fs)")
    lb.add_argument("--lef-only", action="store_true", help="skip the Liberty characterization (minutes)")
    lb.add_argument("-j", "--jobs", type=int, default=None, help="characterization processes (default: all cores)")
    from . import compare, goals
    from .sim import mc, qcrit
    from .views import datasheet
    for mod in (qcrit, compare, mc, datasheet, goals):
        mod.add_parser(sub).set_defaults(func=mod.run)
    for name, what in NOT_YET.items():
        p = sub.add_parser(name, help=f"{what} -- not built yet")
        p.add_argument("rest", nargs=argparse.REMAINDER)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            if args.all == bool(args.cell):
                ap.error("give either cell names or --all")
            from .build import build
            if args.all:
                names = registry.with_layout()
                for n in sorted(set(registry.CELLS) - set(names)):
                    print(f"{n:24s} layout   none yet: no generator for topology '{registry.CELLS[n].topology}'")
            else:
                names = [registry.resolve(c).name for c in args.cell]
                for n in names:
                    if not registry.CELLS[n].has_layout:
                        raise ValueError(f"cell {n} has no layout generator yet; cells with layouts: "
                                         + ", ".join(registry.with_layout()))
            ok, _ = build(names, jobs=args.jobs, abutment=args.all)
            return 0 if ok else 1
        if args.cmd == "lib":
            return _lib(args)
        if hasattr(args, "func"):
            return args.func(args)
        print(f"ogris {args.cmd}: not built yet ({NOT_YET[args.cmd]})", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as e:
        print(f"ogris: error: {e}", file=sys.stderr)
        return 2


def _lib(args):
    from .sim import spice
    # refuse a bad corner before anything is written; kit names or short forms
    corners = [spice.canonical(c.strip()) for c in args.corners.split(",") if c.strip()]
    from .build import BUILD, ROOT, require_clean
    from .views import lef
    names = registry.with_layout()
    require_clean(names)         # views only for cells whose LVS and DRC passed on these sources
    gds = {n: BUILD / "gds" / f"{n}.gds" for n in names}
    out = args.out or ROOT / "lib" / "lef"
    for p in lef.write(names, gds.__getitem__, out):
        print(f"wrote {p}")
    if args.lef_only:
        return 0
    from .views import liberty
    for p in liberty.write(tuple(corners), jobs=args.jobs):
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
