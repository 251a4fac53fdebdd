from pathlib import Path

import pytest

from umpire_adders import cells, cli, rules

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("command, case, line, message", [
    ("draw", "garbled", 6, "cannot read the size '0.15uu'"),
    ("draw", "narrow", 5, "um_maj3_gla_1: MNA is 145 nm wide, narrower than the least Activ width of 150 nm"),
    ("draw", "extra", 16, "um_maj3_gla_1: the layout has no place for MNK"),
    ("lef", "garbled", 6, "cannot read the size '0.15uu'"),
])
def test_bad_schematic_is_refused_in_one_line(monkeypatch, tmp_path, capsys, command, case, line, message):
    path = CASES / case / "um_maj3_gla_1.cdl"
    monkeypatch.setattr(cells.Cell, "schematic", property(lambda cell: path))
    out = tmp_path / "out"
    args = [command, "um_maj3_gla_1", "--out", str(out)]
    if command == "lef":
        args += ["--gds", str(tmp_path / "gds")]

    assert cli.main(args) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"umpire-adders: {path}, line {line}: {message}\n"
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("cell, case, line, message", [
    ("um_fa_gla_1", "fa_names", 2, "um_fa_gla_1 has no device MNF"),
    ("um_fa_gla_1", "fa_nets", 17, "um_fa_gla_1: MNF joins FX and VSS, but its columns hold ['F', 'VSS']"),
    ("um_fa_gla_1", "fa_wide", 15, "um_fa_gla_1: MNE is 2450 nm wide, outside the generator's range of 150 to 2400 nm"),
    ("um_fa_mirror_1", "mirror_names", 2, "um_fa_mirror_1 has no device MNCCI"),
    ("um_fa_mirror_1", "mirror_nets", 7, "um_fa_mirror_1: MNCA2 joins NCX and VSS, but its columns hold ['NC2', 'VSS']"),
    ("um_fa_mirror_1", "mirror_wide", 11, "um_fa_mirror_1: MPCCI is 1300 nm wide; the row holds 1240 nm"),
    ("um_fa_hampel_1", "hampel_names", 2, "um_fa_hampel_1 has no device MNCCI"),
    ("um_fa_hampel_1", "hampel_nets", 12, "um_fa_hampel_1: MPCA1 joins PC1 and VDD, but its columns hold ['PC1', 'PC2']"),
    ("um_fa_hampel_1", "hampel_wide", 11, "um_fa_hampel_1: MPCCI is 1300 nm wide; the row holds 1240 nm"),
])
def test_adder_schematic_that_the_generator_cannot_draw_is_refused(monkeypatch, tmp_path, capsys, cell, case, line,
                                                                   message):
    path = CASES / case / f"{cell}.cdl"
    real = cells.Cell.schematic
    monkeypatch.setattr(cells.Cell, "schematic",
                        property(lambda other: path if other.name == cell else real.fget(other)))
    views = {p: p.read_bytes() for p in (rules.ROOT / "views").rglob("*") if p.is_file()}
    out = tmp_path / "out"

    assert cli.main(["draw", cell, "--out", str(out)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"umpire-adders: {path}, line {line}: {message}\n"
    assert list(out.iterdir()) == []
    assert {p: p.read_bytes() for p in (rules.ROOT / "views").rglob("*") if p.is_file()} == views


def _table_with(tmp_path, old, new):
    text = rules.TABLE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sg13g2.toml"
    path.write_text(text.replace(old, new))
    return path, text[:text.index(old)].count("\n") + 1


def test_loosened_rule_names_the_line_of_its_value(monkeypatch, tmp_path, capsys):
    entry = '[rule.cont_gate_space]\nrule = "Cnt.f"\nkey = "Cnt_f"\nvalue = 0.11\n'
    path, header = _table_with(tmp_path, entry, entry.replace("0.11", "0.10"))
    monkeypatch.setattr(rules, "TABLE", path)

    assert cli.main(["rules"]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert f"{path}, line {header + 3}: rule.cont_gate_space: 0.1 is below the deck's minimum of 0.11 for Cnt.f" \
        in printed


def test_garbled_table_names_the_file_and_line(monkeypatch, tmp_path, capsys):
    path, header = _table_with(tmp_path, "[rule.cont_gate_space]", "[rule.cont_gate_space")
    monkeypatch.setattr(rules, "TABLE", path)

    assert cli.main(["rules"]) == 1
    printed = capsys.readouterr().err
    assert printed.startswith(f"umpire-adders: {path}: ")
    assert f"(at line {header}, column" in printed
    assert printed.count("\n") == 1


def test_extract_without_signoff_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert cli.main(["extract"]) == 1
    assert capsys.readouterr().err == "umpire-adders: signoff is not on PATH\n"


def test_views_writes_lef_and_verilog(tmp_path):
    gds = tmp_path / "gds"
    assert cli.main(["draw", "--out", str(gds)]) == 0
    lef_out, verilog_out = tmp_path / "lef", tmp_path / "verilog"
    assert cli.main(["views", "--gds", str(gds), "--lef-out", str(lef_out), "--verilog-out", str(verilog_out)]) == 0
    names = cells.names()
    assert sorted(p.stem for p in lef_out.glob("*.lef")) == sorted(names)
    assert sorted(p.stem for p in verilog_out.glob("*.v")) == sorted(names)


def test_views_without_drawn_cells_fails_and_writes_nothing(tmp_path, capsys):
    lef_out, verilog_out = tmp_path / "lef", tmp_path / "verilog"
    assert cli.main(["views", "--gds", str(tmp_path / "absent"), "--lef-out", str(lef_out),
                     "--verilog-out", str(verilog_out)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert list(lef_out.glob("*")) == [] and not verilog_out.exists()
