import argparse
import os
import sys
from pathlib import Path


class UsageError(Exception):
    pass


def kit_root(kit):
    if kit != "ihp-sg13g2":
        raise UsageError(f"kit {kit} is not supported, only ihp-sg13g2")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    return Path(root) / kit


def cmd_rules(args):
    from . import rules

    try:
        root = kit_root(args.kit)
    except UsageError as error:
        print(f"rules check FAIL: {error}")
        return 1
    rows, ok = rules.check(root)
    print(rules.format_rows(rows))
    return 0 if ok else 1


def cmd_draw(args):
    from . import lef
    from .cells import CELLS

    names = sorted(CELLS) if args.cell == "all" else [args.cell]
    for name in names:
        if name not in CELLS:
            raise UsageError(f"unknown cell {name}; known: {', '.join(sorted(CELLS))}")
    out = Path("build")
    for name in names:
        gds = out / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        CELLS[name]().write_gds(str(gds))
        lef_path = out / "lef" / f"{name}.lef"
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        lef_path.write_text(lef.cell_lef(gds, name))
        print(f"{name}: {gds} {lef_path}")
    site = out / "lef" / "zs_dh_site.lef"
    site.write_text(lef.site_lef())
    return 0


def cmd_views(args):
    import shutil

    built = Path("build/lef")
    if not built.is_dir():
        raise UsageError("build/lef is missing; run zarva-lift draw all first")
    Path("lef").mkdir(exist_ok=True)
    copied = 0
    for path in sorted(built.glob("*.lef")):
        shutil.copyfile(path, Path("lef") / path.name)
        copied += 1
    print(f"copied {copied} LEF files to lef/")
    return 0


def cmd_verify(args):
    import shutil
    import subprocess
    import tomllib

    config = Path("signoff/zarva.toml")
    names = set()
    for path in (config, Path("signoff/zarva.limits.toml")):
        if not path.is_file():
            raise UsageError(f"{path} is missing")
        with open(path, "rb") as handle:
            names.update(c["name"] for c in tomllib.load(handle).get("corner", []))
    wanted = [c for c in args.corners.split(",") if c]
    if not wanted:
        raise UsageError("no corner named")
    for corner in wanted:
        if corner not in names:
            raise UsageError(f"unknown corner {corner}; the configuration has {', '.join(sorted(names))}")
    if shutil.which("signoff") is None:
        raise UsageError("signoff is not on PATH")
    return subprocess.call(["signoff", "run", str(config)])


def build_parser():
    parser = argparse.ArgumentParser(prog="zarva-lift")
    sub = parser.add_subparsers(dest="command", required=True)

    rules_parser = sub.add_parser("rules", help="rule table")
    rules_parser.add_argument("action", choices=["check"])
    rules_parser.add_argument("--kit", default="ihp-sg13g2")
    rules_parser.set_defaults(func=cmd_rules)

    draw = sub.add_parser("draw", help="draw a cell and write its LEF under build/")
    draw.add_argument("cell")
    draw.set_defaults(func=cmd_draw)

    views = sub.add_parser("views", help="copy rebuilt views over the committed ones")
    views.set_defaults(func=cmd_views)

    verify = sub.add_parser("verify", help="run signoff on the library")
    verify.add_argument("target", choices=["all"])
    verify.add_argument("--corners", default="tt,ss")
    verify.set_defaults(func=cmd_verify)
    return parser


def use_project_sources(argv):
    """Re-run from the sources under the working folder when they are not the ones imported.

    An editable install points at one checkout, but signoff plants its faults in a copy of
    the project and builds there, so the copy must draw with its own generators.
    """
    local = Path.cwd() / "src" / "zarva_lift"
    here = Path(__file__).resolve().parent
    if not local.is_dir() or local.resolve() == here:
        return
    paths = [str(local.parent.resolve()), os.environ.get("PYTHONPATH", "")]
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(p for p in paths if p))
    os.execve(sys.executable, [sys.executable, "-m", "zarva_lift.cli", *argv], env)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    use_project_sources(argv)
    args = build_parser().parse_args(argv)
    from .lef import LefError
    from .rules import RuleError
    from .template import TemplateError

    try:
        return args.func(args)
    except (UsageError, LefError, RuleError, TemplateError) as error:
        print(f"zarva-lift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
