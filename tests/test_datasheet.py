import re
import shutil
from pathlib import Path

import pytest

from umpire_adders import cells, characterise, datasheet, liberty, rules, spice
from umpire_adders.datasheet import DatasheetError, Power, Table, Timing

CASES = Path(__file__).parent / "cases" / "datasheet"
PAGES = rules.ROOT / "doc" / "cells"
MIRROR = "um_fa_mirror_1"
ADDER = "um_fa_gla_1"
LIBRARY = [cell.name for cell in datasheet.library_cells()]


def _table(value, other=None):
    values = [[value] * 2, [other if other is not None else value] * 2]
    return Table((0.1, 0.2), (0.001, 0.002), tuple(tuple(row) for row in values))


def _group(when, rise, fall, sense="positive_unate"):
    return Timing("CI", "CO", when, sense, {"cell_rise": _table(rise), "rise_transition": _table(rise / 2),
                                            "cell_fall": _table(fall), "fall_transition": _table(fall / 2)})


# the page bound

def _page(paragraph_lines=0, picture_mm=None):
    blocks = ["Title\n=====", *(["x " * 40] * paragraph_lines)]
    if picture_mm:
        blocks += ["|a|", f".. |a| image:: a.png\n   :width: 40mm\n   :height: {picture_mm}mm"]
    return "\n\n".join(blocks) + "\n"


def test_every_committed_page_fits_one_a4_page():
    assert sorted(path.stem for path in PAGES.glob("*.rst")) == sorted(LIBRARY)
    for path in PAGES.glob("*.rst"):
        lines = datasheet.page_lines(path.read_text(), path.name)
        assert lines <= datasheet.PAGE_LINES, f"{path.name} fills {lines} lines"


def test_every_committed_picture_is_small():
    for name in LIBRARY:
        for picture in (f"{name}_layout.png", f"{name}_carry.png"):
            assert (PAGES / picture).stat().st_size <= 100_000


def test_page_of_58_lines_fits_and_one_more_does_not():
    # a title and n one-line paragraphs fill n + 1 lines and n half-line gaps
    assert datasheet.page_lines(_page(38)) == 1 + 38 + 19
    assert datasheet.page_lines(_page(39)) == 1 + 39 + 19.5
    assert datasheet.page_lines(_page(39)) > datasheet.PAGE_LINES


def test_picture_counts_its_height():
    # 10 lines are 44.31 mm, so 44.3 mm takes 10 lines and 44.4 mm takes 11
    assert datasheet.page_lines(_page(0, 44.3)) == 1 + 10 + 0.5
    assert datasheet.page_lines(_page(0, 44.4)) == 1 + 11 + 0.5


def test_long_paragraph_and_wide_table_wrap():
    assert datasheet.page_lines("x" * 95 + "\n") == 1
    assert datasheet.page_lines("x" * 96 + "\n") == 2
    wide = datasheet.list_table("t", ["a" * 50, "b" * 44], [["c", "d"]])
    narrow = datasheet.list_table("t", ["a" * 50, "b" * 43], [["c", "d"]])
    assert datasheet.page_lines(narrow + "\n") == 1 + 2
    assert datasheet.page_lines(wide + "\n") == 1 + 2 * 2


def test_picture_without_height_in_mm_fails():
    text = "|a|\n\n.. |a| image:: a.png\n   :height: 30px\n"
    with pytest.raises(DatasheetError, match="height must be given in mm"):
        datasheet.page_lines(text)


def test_page_with_a_docutils_warning_fails(tmp_path):
    (tmp_path / "bad.rst").write_text("Title\n===\n\n.. list-table::\n\n   * - a\n     - b\n   * - c\n")
    with pytest.raises(DatasheetError, match="docutils says"):
        datasheet.render_html(tmp_path / "bad.rst", tmp_path / "bad.html")


# choices in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_both_orders(order):
    groups = [_group("A&!B", 0.30, 0.25), _group("!A&B", 0.20, 0.31)][::order]
    group, edge = datasheet.slowest(groups, 0, 0)
    assert (group.when, edge) == ("!A&B", "fall")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_leakage_in_both_orders(order):
    items = [("!A&!B&!CI", 0.257), ("A&B&CI", 0.141), ("!A&!B&CI", 0.231)]
    assert datasheet.worst_leakage(dict(items[::order])) == ("!A&!B&!CI", 0.257)


def _line(temp, margin, current, rows=("gla_margin", "gla_static_current")):
    return {"process": "tt", "vdd": 1.2, "temp": temp, "seed": None, "rows": rows,
            "figures": {"margin_min_mv": margin, "idd_max_ua": current}}


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_largest_current_in_both_orders(order):
    lines = [_line(25, 30.2, 54.8), _line(-40, 26.0, 41.0), _line(125, 37.4, 58.1)][::order]
    margin = datasheet.Row("gla_margin", "margin_min_mv", "min", 25, "mV", False)
    current = datasheet.Row("gla_static_current", "idd_max_ua", "max", 60, "uA", False)
    assert datasheet.binding(lines, margin)["temp"] == -40
    assert datasheet.binding(lines, current)["temp"] == 125


def test_binding_line_only_among_the_row_lines():
    lines = [_line(25, 30.2, 54.8), _line(-40, 20.0, 41.0, rows=("gla_margin_temperature",))]
    margin = datasheet.Row("gla_margin", "margin_min_mv", "min", 25, "mV", False)
    assert datasheet.binding(lines, margin)["temp"] == 25


def test_nearest_grid_point_on_a_log_scale():
    loads = (0.001, 0.0234, 0.039)
    # 4.84 fF is the geometric middle of 1 fF and 23.4 fF
    assert datasheet.nearest(loads, 0.00483) == 0
    assert datasheet.nearest(loads, 0.00485) == 1
    assert datasheet.nearest(loads, 0.0084) == 1


def test_edge_energy_follows_the_outputs_edges():
    # CI rising in A&!B raises CO and lowers S
    rise = {"rise_power": _table(0.008), "fall_power": _table(0.002)}
    fall = {"rise_power": _table(0.005), "fall_power": _table(0.003)}
    timing = (_group("A&!B", 0.3, 0.3), Timing("CI", "S", "A&!B", "negative_unate", {}))
    power = (Power("CI", "CO", "A&!B", rise), Power("CI", "S", "A&!B", fall))
    view = datasheet.View("tt", "x.lib", 1.0, "f", {}, timing, power, {})
    assert datasheet.edge_energy(view, timing[0], True, 0, 0) == pytest.approx(0.008 + 0.003)
    assert datasheet.edge_energy(view, timing[0], False, 0, 0) == pytest.approx(0.002 + 0.005)


# a delay between grid points against a bilinear interpolation written out here

def _typical(name):
    path = liberty.library_path(rules.ROOT / "views" / "lib", characterise.corner("tt"))
    return datasheet.read_view(path, cells.get(name), "tt")


def test_chain_delay_against_bilinear_interpolation():
    cell = cells.get(MIRROR)
    view = _typical(MIRROR)
    found = datasheet.chain(view, cell, max(view.pins["CI"].rise, view.pins["CI"].fall))
    table = found.group.delay(found.edge)
    slews, loads = table.slews, table.loads
    s, c = found.slew, found.load
    i = max(k for k in range(len(slews) - 1) if slews[k] <= s)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= c)
    u = (s - slews[i]) / (slews[i + 1] - slews[i])
    v = (c - loads[j]) / (loads[j + 1] - loads[j])
    d = table.values
    hand = ((1 - u) * (1 - v) * d[i][j] + (1 - u) * v * d[i][j + 1]
            + u * (1 - v) * d[i + 1][j] + u * v * d[i + 1][j + 1])
    assert found.delay == pytest.approx(hand, abs=1e-6)
    assert 0 < u < 1 and 0 < v < 1, "the chain point lies on a grid line, so nothing is read between points"

    # the page prints it, and the other edge would differ by more than the print's rounding
    other = found.group.delay("fall" if found.edge == "rise" else "rise")
    assert abs(datasheet.interpolate(other, s, c) - hand) > 0.002
    page = (PAGES / f"{MIRROR}.rst").read_text()
    assert f"{hand * 1e3:.0f} ps a bit at tt" in " ".join(page.split())


def test_interpolation_outside_the_grid_fails():
    with pytest.raises(DatasheetError, match="outside the grid"):
        datasheet.interpolate(_table(0.1), 0.3, 0.001)


# energy and leakage against ngspice on the extracted netlist

def _page_table(name, title_start):
    """The rows of one list-table of a committed page, by the start of its title."""
    text = (PAGES / f"{name}.rst").read_text()
    start = text.index(f".. list-table:: {title_start}")
    block = text[start:].split("\n\n.. ", 1)[0]
    rows, row = [], None
    for line in block.splitlines()[3:]:
        if line.startswith("   * -"):
            row = [line[6:].strip()]
            rows.append(row)
        elif line.startswith("     -"):
            row.append(line[6:].strip())
    return rows[0], rows[1:]


def _netlist(name):
    path = rules.ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"no extracted netlist {path}; run make extract"
    return path


def _header(corner):
    return spice.model_lines(corner.process, corner.vdd, corner.temp)


def test_carry_energy_against_charge_integration(tmp_path):
    name, corner = MIRROR, characterise.corner("tt")
    view = _typical(name)
    header, rows = _page_table(name, "Worst state")
    figures = dict(zip(header, rows[0]))
    group, _ = datasheet.slowest(datasheet.side_groups(view, "CI", "CO"), 1, 1)
    assert group.when == "!A&B"
    # the middle point of the page is 96.6 ps and 23.4 fF; the ramp runs 0 to VDD in slew / 0.6
    slew, load, vdd = 0.0966, 0.0234, corner.vdd
    ramp = slew / 0.6
    rise_at, fall_at, stop = 0.5, 4.5, 8.5
    ports = spice.subckt_ports(_netlist(name).read_text(), name)
    deck = [f"* {name}: charge of CI edges", *_header(corner), f".include {_netlist(name)}",
            f"vdd VDD 0 {vdd}", "vss VSS 0 0", "va A 0 0", f"vb B 0 {vdd}",
            f"vci CI 0 PWL(0 0 {rise_at}n 0 {rise_at + ramp}n {vdd} {fall_at}n {vdd} {fall_at + ramp}n 0)",
            f"cs S 0 {load}p", f"cco CO 0 {load}p", f"x1 {' '.join(ports)} {name}",
            f".tran 0.5p {stop}n 0 0.5p",
            f".meas tran q_rise integ i(vdd) from={rise_at - 0.2}n to={fall_at - 0.1}n",
            f".meas tran q_fall integ i(vdd) from={fall_at - 0.1}n to={stop}n", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    output = spice.run_file(tmp_path, "deck.sp").log
    charge = {key: -float(re.search(rf"{key}\s*=\s*(\S+)", output).group(1)) for key in ("q_rise", "q_fall")}
    # CO rises on a rising CI and S on a falling one, so each edge charges one load; the mirror
    # adder's static current (below a nanoampere) adds less than 0.01 fJ over each window
    internal_rise = (vdd * charge["q_rise"] - load * 1e-12 * vdd ** 2) * 1e15
    internal_fall = (vdd * charge["q_fall"] - load * 1e-12 * vdd ** 2) * 1e15
    page_rise, page_fall = float(figures["CI rising (fJ)"]), float(figures["CI falling (fJ)"])
    assert page_rise == pytest.approx(internal_rise, rel=0.03)
    assert page_fall == pytest.approx(internal_fall, rel=0.03)
    assert abs(internal_rise - internal_fall) > 0.06 * internal_rise, "the two edges are too close to tell apart"


def test_worst_leakage_against_an_operating_point(tmp_path):
    name, corner = ADDER, characterise.corner("tt")
    header, rows = _page_table(name, "Worst state")
    figures = dict(zip(header, rows[0]))
    state = figures["worst state"]
    value, unit = figures["leakage"].split()
    page_nw = float(value) * {"uW": 1e3, "nW": 1.0}[unit]
    cell = cells.get(name)
    levels = {pin: not term.startswith("!") for pin, term in
              ((term.lstrip("!"), term) for term in state.split("&"))}
    assert sorted(levels) == sorted(cell.inputs)
    ports = spice.subckt_ports(_netlist(name).read_text(), name)
    deck = [f"* {name}: supply current in {state}", *_header(corner), f".include {_netlist(name)}",
            f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0",
            *[f"v{pin} {pin} 0 {corner.vdd if high else 0}" for pin, high in levels.items()],
            f"x1 {' '.join(ports)} {name}", ".control", "op", "print i(vdd)", ".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    output = spice.run_file(tmp_path, "deck.sp").log
    current = -float(re.search(r"i\(vdd\)\s*=\s*(\S+)", output).group(1))
    assert page_nw == pytest.approx(corner.vdd * current * 1e9, rel=0.01)


# bad inputs

def _root(tmp_path, names=(MIRROR, ADDER)):
    root = tmp_path / "root"
    files = ["signoff/umpire.limits.toml", "signoff/umpire.toml", "runs/fa_bit.csv",
             "views/lib/umpire_adders_tt_1p20V_25C.lib", "views/lib/umpire_adders_ss_1p08V_125C.lib"]
    for name in names:
        files += [f"cells/{name}.cdl", f"views/lef/{name}.lef", f"build/gds/{name}.gds",
                  f"build/extracted/{name}.spice"]
        if name in datasheet.levels_table.BENCHES:
            files.append(f"runs/levels_{name}.csv")
    for item in files:
        (root / item).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(rules.ROOT / item, root / item)
    return root


def _build_fails(root, tmp_path, name, message):
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    (out / "kept.rst").write_text("kept\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.build([cells.get(name)], out, tmp_path / "html", root=root)
    assert [path.name for path in out.iterdir()] == ["kept.rst"]
    assert (out / "kept.rst").read_text() == "kept\n"
    assert not (tmp_path / "html").exists()


def test_cell_missing_from_the_liberty_fails(tmp_path):
    root = _root(tmp_path)
    path = root / "views/lib/umpire_adders_ss_1p08V_125C.lib"
    text = path.read_text()
    path.write_text(text.replace(f"cell ({MIRROR})", "cell (um_elsewhere)"))
    _build_fails(root, tmp_path, MIRROR, rf"umpire_adders_ss_1p08V_125C.lib has 0 cell {MIRROR} groups")


def test_garbled_table_fails(tmp_path):
    root = _root(tmp_path)
    path = root / "views/lib/umpire_adders_tt_1p20V_25C.lib"
    text = path.read_text()
    start = text.index(f"cell ({MIRROR})")
    row = re.compile(r'^( +")[0-9.e-]+, ', re.M).search(text, start)
    path.write_text(text[:row.start()] + row.group(1) + text[row.end():])
    _build_fails(root, tmp_path, MIRROR, "is not 7 by 7")


def test_levels_table_of_another_netlist_fails(tmp_path):
    root = _root(tmp_path)
    path = root / f"runs/levels_{ADDER}.csv"
    lines = path.read_text().splitlines(keepends=True)
    lines[1] = re.sub(r"sha256 [0-9a-f]{4}", "sha256 0000", lines[1])
    path.write_text("".join(lines))
    _build_fails(root, tmp_path, ADDER, "measured on a netlist of sha256 0000")


def test_missing_gds_fails(tmp_path):
    root = _root(tmp_path)
    (root / f"build/gds/{MIRROR}.gds").unlink()
    _build_fails(root, tmp_path, MIRROR, f"no file build/gds/{MIRROR}.gds")


def test_garbled_kit_bit_report_fails(tmp_path):
    root = _root(tmp_path)
    path = root / "runs/fa_bit.csv"
    path.write_text(path.read_text().replace("area_um2,,,", "area_um2,,,x"))
    _build_fails(root, tmp_path, MIRROR, "fa_bit.csv")


# reproducible pages

def test_two_builds_give_the_same_bytes(tmp_path):
    root = _root(tmp_path, (MIRROR,))
    first, second = tmp_path / "first", tmp_path / "second"
    datasheet.build([cells.get(MIRROR)], first, root=root)
    datasheet.build([cells.get(MIRROR)], second, root=root)
    names = sorted(path.name for path in first.iterdir())
    assert names == [f"{MIRROR}.rst", f"{MIRROR}_carry.png", f"{MIRROR}_layout.png"]
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes()
    assert (first / f"{MIRROR}.rst").read_text().splitlines()[0].startswith(f".. Generated by {datasheet.GENERATOR}")


# a row judged on the spread of its samples

def _sample(temp, seed, margin, rows=("gla_margin_3sigma_mismatch_slow",)):
    return {"process": "ss", "vdd": 1.08, "temp": temp, "seed": seed, "rows": rows,
            "figures": {"margin_min_mv": margin, "q0_v": 0.68}}


SPREAD_ROW = datasheet.Row("gla_margin_3sigma_mismatch_slow", "margin_min_mv", "min", 0, "mV", False, "3sigma")


def test_spread_is_the_mean_less_three_sample_deviations():
    # 20, 30 and 40 mV have a mean of 30 mV and a sample deviation of 10 mV
    found = datasheet.binding([_sample(-40, seed, value) for seed, value in ((1, 20.0), (2, 30.0), (3, 40.0))],
                              SPREAD_ROW)
    assert found["figures"]["margin_min_mv"] == pytest.approx(0.0)
    assert found["figures"]["q0_v"] == pytest.approx(0.68)
    assert (found["samples"], datasheet.point_text(found, {"ss": characterise.corner("ss")})) == (3, "ss -40 C")


@pytest.mark.parametrize("order", [1, -1])
def test_point_of_the_least_spread_in_both_orders(order):
    cold = [_sample(-40, seed, value) for seed, value in ((1, 20.0), (2, 30.0), (3, 40.0))]
    hot = [_sample(125, seed, value) for seed, value in ((1, 29.0), (2, 30.0), (3, 31.0))]
    # the hot samples have the lower least margin but the far smaller spread
    hot[0]["figures"]["margin_min_mv"] = 19.0
    hot[2]["figures"]["margin_min_mv"] = 21.0
    lines = (cold + hot)[::order]
    assert datasheet.binding(lines, SPREAD_ROW)["temp"] == -40


def test_spread_of_one_sample_or_of_a_nominal_line_fails():
    with pytest.raises(DatasheetError, match="one sample at ss -40 C"):
        datasheet.binding([_sample(-40, 1, 20.0)], SPREAD_ROW)
    nominal = _sample(-40, None, 20.0)
    with pytest.raises(DatasheetError, match="has no seed"):
        datasheet.binding([nominal, _sample(-40, 1, 20.0)], SPREAD_ROW)


def test_a_statistic_a_page_cannot_state_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "gla_margin_spread"\nfigure = "gla_levels.margin_min_mv"\nmin = 0\n'
                    'samples = 30\nstatistic = "sigma/mean"\ncell = "um_fa_gla_1"\n')
    with pytest.raises(DatasheetError, match="takes the statistic 'sigma/mean', which a page cannot state"):
        datasheet.rows_of(ADDER, path)


def test_rows_come_from_the_configuration_and_the_locked_file():
    names = [row.name for row in datasheet.rows_of(ADDER, datasheet.LIBRARY_CONFIG)]
    assert "gla_margin_temperature" in names and names[-1] == "gla_margin_3sigma_mismatch_slow"
    assert [row.statistic for row in datasheet.rows_of(ADDER, datasheet.LIBRARY_CONFIG)][-1] == "3sigma"
