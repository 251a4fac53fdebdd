import argparse
import os
import shutil
import subprocess
import sys
from datetime import date
from pathlib import Path

from . import (capacitance, cases, cdl, cells, chain, characterise, compare, datasheet, generators, layout, lef, levels_table,
               liberty, rules, screen, sizing, template, verilog)

SIGNOFF_CONFIG = "signoff/umpire.toml"


class ToolError(Exception):
    pass


ERRORS = (rules.RuleError, cases.CaseError, cdl.CdlError, cells.CellError, lef.LefError, layout.LayoutError,
          liberty.LibertyError, screen.ScreenError, sizing.SizingError, ToolError, capacitance.CapacitanceError,
          compare.CompareError, levels_table.LevelsTableError, datasheet.DatasheetError,
          *characterise.ERRORS)
TYPICAL = "tt"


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
        schematic = cdl.load(cell.schematic, cell.name)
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
        text = lef.render(Path(args.gds) / f"{cell.name}.gds", cdl.load(cell.schematic, cell.name), cell, table)
        problems = lef.access_problems(text, cell.name, row, table)
        if problems:
            path.unlink(missing_ok=True)
            raise lef.LefError("; ".join(problems))
        path.write_text(text)
        print(f"wrote {path}")


def model(args):
    library = liberty.read(liberty.library_path(args.lib, characterise.corner(TYPICAL)))
    chosen = _cells(args.cells)
    texts = {cell.name: verilog.model(cell, library) for cell in chosen}
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
        print(f"wrote {out / (name + '.v')}")


def extract(args):
    # an unchanged netlist keeps its time, so that make does not characterise it again
    folder = rules.ROOT / "build" / "extracted"
    before = {}
    for cell in _cells(args.cells):
        path = folder / f"{cell.name}.spice"
        if path.is_file():
            before[path] = (path.read_bytes(), path.stat().st_mtime_ns)
    status = _run(["signoff", "extract", SIGNOFF_CONFIG, *args.cells])
    for path, (text, stamp) in before.items():
        if status == 0 and path.is_file() and path.read_bytes() == text:
            os.utime(path, ns=(stamp, stamp))
    return status


def characterise_cells(args):
    chosen = [characterise.corner(name) for name in args.corner]
    build = Path(args.build).resolve()
    settings = characterise.SETTINGS[args.settings]
    char = Path(args.char).resolve() if args.char else build / "char"
    results = characterise.characterise(_cells(args.cells), args.corner, build=build, workers=args.jobs,
                                        settings=settings, char=char)
    for result in results:
        characterise.write(result, char)
        print(f"characterised {result['cell']} at {result['corner']} with the {settings.name} step:"
              f" {result['transients']} transients, {result['seconds']:.1f} core-seconds")
    every = [cells.get(name) for name in cells.names()]
    texts = {}
    for item in chosen:
        found = [characterise.read(cell.name, item.name, char) for cell in every]
        texts[liberty.library_path(args.out, item)] = liberty.render(item, every, found)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
        print(f"wrote {path}")


def cost(args):
    build = rules.ROOT / "build"
    for name in args.corner:
        old, new = characterise.arc_cost(name, build)
        print(f"{characterise.COST_CELL} arc {characterise.COST_ARC} at {name}, the least of"
              f" {characterise.COST_ROUNDS} runs of each step, taken in turn, without the operating points:")
        for found in (old, new):
            print(f"  {found.settings} step: {found.transients} transients in {found.seconds:.2f} core-seconds,"
                  f" {found.each:.3f} s each")
        print(f"  ratio of the {new.settings} step to the {old.settings} step: {new.seconds / old.seconds:.3f}")


def _revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=rules.ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "no git revision"


def compare_reference(args):
    names = cells.names()
    lines = []
    failed = []
    for item in characterise.corners().values():
        path = liberty.library_path(args.lib, item)
        found = compare.compare_files(path, liberty.library_path(args.reference, item), names)
        missed = compare.outside(found)
        failed += missed
        lines.append(f"{item.name}: {len(found)} entries of {len(names)} cells, {len(missed)} outside the tolerance")
        picked = compare.largest(found)
        for kind in compare.KINDS:
            if kind not in picked:
                raise ToolError(f"{path} holds no {kind} entry")
            lines.append(f"  largest {kind} difference: {picked[kind].describe()}")
        lines += [f"  outside, {group.describe()}" for group in compare.groups(missed)]
    for line in lines:
        print(line)
    if args.report:
        head = ["Generated by umpire-adders compare-reference (make compare-reference); do not edit.",
                f"The libraries of {args.lib} against the reference libraries of {args.reference},"
                f" compared on {date.today().isoformat()} at revision {_revision()}.",
                "Delays and slews must agree within 1% or 0.5 ps, whichever is larger, and energies and"
                " capacitances within 2%.", ""]
        Path(args.report).write_text("\n".join(head + lines) + "\n")
        print(f"wrote {args.report}")
    if failed:
        print(f"{len(failed)} entries lie outside the tolerance")
        return 1
    return 0


def size_chain(args):
    folder = rules.ROOT / "build" / "sizing" / args.cell
    if args.lib and not args.netlist:
        raise ToolError("--lib needs --netlist")
    try:
        if args.netlist:
            result = chain.measure_chain(args.cell, args.netlist, folder / "netlist")
            print(f"{args.cell} chain of {args.netlist}: {chain.describe(result)}; {result.seconds:.1f} s")
            if args.lib:
                table = chain.liberty_bit(result, args.lib, args.cell)
                print(f"{args.cell} in {args.lib}: cell_rise {table.rise * 1000:.2f} ps and cell_fall"
                      f" {table.fall * 1000:.2f} ps at slews {table.rise_slew:.4g} and {table.fall_slew:.4g} ns"
                      f" and loads {table.rise_load:.4g} and {table.fall_load:.4g} pF")
            return 0

        def report(trial):
            if trial.index == 0:
                print(chain.table_header())
            print(chain.table_line(chain.row(trial)), flush=True)

        out = Path(args.out or rules.ROOT / "cells" / f"{args.cell}.sizing.csv")
        schematic = Path(args.start or rules.ROOT / "cells" / f"{args.cell}.cdl")
        command = f"umpire-adders size-chain {args.cell}" + (f" --start {args.start}" if args.start else "")
        trials = chain.size(args.cell, schematic, folder, chain.workers(), report=report)
        out.write_text(chain.csv_text(trials, f"{command} ({chain.TARGETS[args.cell]})"))
        lines = chain.summary(trials)
    except chain.ChainError as error:
        raise ToolError(str(error)) from None
    for line in lines:
        print(line)
    seconds = [trial.chain.seconds for trial in trials if trial.chain]
    print(f"wrote {out}: {len(trials)} points, {len(seconds)} chains of {sum(seconds) / len(seconds):.1f} s"
          f" each on one core")


def size(args):
    out = Path(args.out)
    command = f"umpire-adders size {args.cell} (make size)"
    trials, limits = sizing.size(args.cell, workers=args.jobs, log=print)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizing.csv_text(trials, limits, command))
    for line in sizing.summary(trials, limits):
        print(line)
    print(f"wrote {out}: {len(trials)} trials")
    failed = [trial for trial in trials if trial.status == "drc"]
    if failed:
        added = sizing.add_cases(failed)
        print(f"{len(failed)} trials failed DRC: {', '.join(str(t.index) for t in failed)}; "
              f"{len(added)} new size cases in {cases.SIZES}")
        return 1
    if args.write:
        chosen = sizing.choose(trials, limits) or sizing.nearest(trials, limits)
        if chosen is None:
            raise ToolError("no trial was measured, so nothing is written")
        sizing.write_back(cells.get(args.cell).schematic, chosen.design)
        faults = rules.ROOT / "tests" / "faults"
        for name, multiple in sizing.INV_F_PATCHES.items():
            if _run([sys.executable, str(faults / "inv_f_patch.py"), str(faults / name), "--multiple", str(multiple)]):
                raise ToolError(f"the fault patch {name} could not be written again")
        print(f"wrote the sizes of trial {chosen.index} into {cells.get(args.cell).schematic} and the INV_f patches")
    return 0


def levels_tables(args):
    for name in args.cells or list(levels_table.BENCHES):
        table = levels_table.write(name, args.out, workers=args.jobs)
        print(f"wrote {Path(args.out) / f'levels_{name}.csv'}: {len(table.lines)} lines")


def datasheets(args):
    chosen = [cells.get(name) for name in args.cells] if args.cells else datasheet.library_cells()
    for page in datasheet.build(chosen, args.out, args.html):
        print(f"wrote {Path(args.out) / (page.cell + '.rst')}: {datasheet.page_lines(page.text):g} lines")


def draw_cases(args):
    table = rules.RuleTable.load()
    row = template.build(table)
    found = cases.load(args.sizes)
    listed = cases.listed(args.config)
    names = [case.name for case in found]
    if sorted(listed) != sorted(names):
        raise ToolError(f"{args.config} lists {sorted(listed)}, but {args.sizes} holds {sorted(names)}")
    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    for case in found:
        canvas = cases.draw(case, out, table, row)
        print(f"drew {case.name}: {canvas.width / 1000:.2f} by {row.height / 1000:.2f} um ({case.reason})")


def views(args):
    abstract(argparse.Namespace(cells=args.cells, gds=args.gds, out=args.lef_out))
    model(argparse.Namespace(cells=args.cells, out=args.verilog_out, lib=args.lib))


def input_caps(args):
    for line in capacitance.table(args.lib or capacitance.typical_liberty()):
        print(line)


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
        if name == "verilog":
            command.add_argument("--lib", default="views/lib")
        command.set_defaults(run=function)
    command = commands.add_parser("extract", help="extract the drawn cells with signoff extract")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=extract)
    command = commands.add_parser("draw-cases", help="draw the size cases of the generators for their DRC run")
    command.add_argument("--sizes", default=str(cases.SIZES))
    command.add_argument("--config", default=str(cases.CONFIG))
    command.add_argument("--out", default="build/cases")
    command.set_defaults(run=draw_cases)
    command = commands.add_parser("views", help="write the LEF and Verilog views of the drawn cells")
    command.add_argument("cells", nargs="*")
    command.add_argument("--gds", default="build/gds")
    command.add_argument("--lef-out", default="build/lef")
    command.add_argument("--verilog-out", default="build/verilog")
    command.add_argument("--lib", default="views/lib")
    command.set_defaults(run=views)
    command = commands.add_parser("characterise", help="characterise the extracted cells with ngspice and write Liberty")
    command.add_argument("cells", nargs="*")
    command.add_argument("--corner", action="append", help="a corner of the specification (default: every one)")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--build", default="build", help="the folder that holds extracted/ and char/")
    command.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: the cores)")
    command.add_argument("--settings", choices=sorted(characterise.SETTINGS), default=characterise.ADAPTIVE.name,
                         help="the time step: adaptive (the library's), fixed (the step before it) or reference"
                              " (ten times finer than fixed)")
    command.add_argument("--char", help="the folder of the runs and results (default: BUILD/char)")
    command.set_defaults(run=characterise_cells)
    command = commands.add_parser("cost", help="time one arc of um_fa_gla_1 with the fixed and the adaptive step")
    command.add_argument("--corner", action="append")
    command.set_defaults(run=cost)
    command = commands.add_parser("compare-reference",
                                  help="hold every delay, slew, energy and capacitance to the reference libraries")
    command.add_argument("--lib", default="build/lib", help="the folder of the libraries to compare")
    command.add_argument("--reference", default="build/reference/lib", help="the folder of the reference libraries")
    command.add_argument("--report", help="a file to write the largest differences to")
    command.set_defaults(run=compare_reference)
    command = commands.add_parser("size-chain", help="size a static adder's groups on an eight-bit carry chain")
    command.add_argument("cell")
    command.add_argument("--out", help="the table of tried points (default: cells/CELL.sizing.csv)")
    command.add_argument("--netlist", help="measure this netlist or schematic on the chain instead of searching")
    command.add_argument("--lib", help="with --netlist, the Liberty whose CI to CO arc to set beside it")
    command.add_argument("--start", help="the schematic whose widths the search starts from (default: cells/CELL.cdl)")
    command.set_defaults(run=size_chain)
    command = commands.add_parser("size", help="size the ganged stage and decoders of a GLA cell on its extracted netlist")
    command.add_argument("cell")
    command.add_argument("--out", default="runs/gla_sizing.csv")
    command.add_argument("--jobs", type=int, default=None, help="runs at once (default: the cores)")
    command.add_argument("--write", action="store_true",
                         help="write the chosen sizes, or the nearest trial's, into the committed schematic")
    command.set_defaults(run=size)
    command = commands.add_parser("levels", help="tabulate the levels bench of the GLA cells at their rows' points and seeds")
    command.add_argument("cells", nargs="*", help="the cells (default: every GLA cell)")
    command.add_argument("--out", default="runs")
    command.add_argument("--jobs", type=int, default=None, help="runs at once (default: the cores)")
    command.set_defaults(run=levels_tables)
    command = commands.add_parser("datasheet", help="write a one-page datasheet of every cell from its committed views")
    command.add_argument("cells", nargs="*", help="the cells (default: every cell of the sign-off configuration)")
    command.add_argument("--out", default="build/datasheets/cells")
    command.add_argument("--html", help="a folder to render each page into as HTML")
    command.set_defaults(run=datasheets)
    command = commands.add_parser("input-caps", help="tabulate the adders' input capacitance against um_fa_hampel_1")
    command.add_argument("--lib", help="the Liberty to read (default: the committed typical one)")
    command.set_defaults(run=input_caps)
    command = commands.add_parser("tour", help="place and route the tour block with OpenROAD-flow-scripts")
    command.set_defaults(run=tour)
    command = commands.add_parser("rules", help="hold the rule table and row template to the kit")
    command.set_defaults(run=check_rules)
    args = parser.parse_args(argv)
    try:
        if args.command in ("characterise", "cost") and not args.corner:
            args.corner = list(characterise.corners())
        return args.run(args) or 0
    except ERRORS as error:
        print(f"umpire-adders: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
