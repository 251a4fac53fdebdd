import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import cdl, cells, generators, layout, lef, rules, template, verilog

SIGNOFF_CONFIG = "signoff/umpire.toml"


class ToolError(Exception):
    pass


ERRORS = (rules.RuleError, cdl.CdlError, cells.CellError, lef.LefError, layout.LayoutError, ToolError)


def _run(command):
    if not shutil.which(command[0]):
        raise ToolError(f"{command[0]} is not on PATH")
    return subprocess.run(command, cwd=rules.ROOT).returncode


def _cells(names):
    return [cells.get(name) for name in (names or cells.names())]


def draw(args):
    table = rules.RuleTable.load()
    row = template.build(table)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in _cells(args.cells):
        schematic = cdl.load(cell.schematic)
        canvas = generators.get(cell.name)(schematic, table, row)
        canvas.write(out / f"{cell.name}.gds")
        print(f"drew {cell.name}: {canvas.width / 1000:.2f} by {row.height / 1000:.2f} um")


def abstract(args):
    table = rules.RuleTable.load()
    row = template.build(table)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in _cells(args.cells):
        path = out / f"{cell.name}.lef"
        text = lef.render(Path(args.gds) / f"{cell.name}.gds", cdl.load(cell.schematic), cell, table)
        problems = lef.access_problems(text, cell.name, row, table)
        if problems:
            path.unlink(missing_ok=True)
            raise lef.LefError("; ".join(problems))
        path.write_text(text)
        print(f"wrote {path}")


def model(args):
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in _cells(args.cells):
        verilog.write(out / f"{cell.name}.v", cell)
        print(f"wrote {out / (cell.name + '.v')}")


def extract(args):
    return _run(["signoff", "extract", SIGNOFF_CONFIG, *args.cells])


def views(args):
    abstract(argparse.Namespace(cells=args.cells, gds=args.gds, out=args.lef_out))
    model(argparse.Namespace(cells=args.cells, out=args.verilog_out))


def tour(args):
    return _run(["bash", str(rules.ROOT / "blocks" / "tour" / "run.sh")])


def check_rules(args):
    path = rules.TABLE
    problems = rules.check_table(rules.read_table(path), rules.deck_values(), rules.deck_rules(), path)
    table = rules.RuleTable.load(path)
    problems += template.disagreements(table, template.kit_reading(str(table.path)))
    problems += template.layer_disagreements(table)
    for line in problems:
        print(line)
    if problems:
        print(f"{len(problems)} disagreements between the rule table and the kit")
        return 1
    print(f"the rule table agrees with the kit in {len(table.rules)} rules, {len(table.template)} template values"
          f" and {len(table.layers)} layers")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umpire-adders")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, out, help_text in [
        ("draw", draw, "build/gds", "draw cells from their schematics"),
        ("lef", abstract, "build/lef", "write LEF abstracts from the drawn cells"),
        ("verilog", model, "build/verilog", "write Verilog models from the cells' functions"),
    ]:
        command = commands.add_parser(name, help=help_text)
        command.add_argument("cells", nargs="*")
        command.add_argument("--out", default=out)
        if name == "lef":
            command.add_argument("--gds", default="build/gds")
        command.set_defaults(run=function)
    command = commands.add_parser("extract", help="extract the drawn cells with signoff extract")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=extract)
    command = commands.add_parser("views", help="write the LEF and Verilog views of the drawn cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--lef-out", default="build/lef")
    command.add_argument("--verilog-out", default="build/verilog")
    command.set_defaults(run=views)
    command = commands.add_parser("tour", help="place and route the tour block with OpenROAD-flow-scripts")
    command.set_defaults(run=tour)
    command = commands.add_parser("rules", help="hold the rule table and row template to the kit")
    command.set_defaults(run=check_rules)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except ERRORS as error:
        print(f"umpire-adders: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
