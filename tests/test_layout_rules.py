import json
from pathlib import Path

import gdstk
import pytest

from layout import rules

CASES = json.loads((Path(__file__).parent / "cases" / "layout_rules.json").read_text())
LAYERS = {"MIM": rules.MIM, "Via4": rules.VIA4, "Activ": rules.ACTIV, "pSD": rules.PSD, "NWell": rules.NWELL,
          "Cont": rules.CONT, **rules.METALS}


def write(shapes, path):
    library = gdstk.Library()
    cell = library.new_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library.write_gds(str(path))


@pytest.mark.parametrize("name", sorted(CASES))
def test_rule_case(name, tmp_path):
    case = CASES[name]
    write(case["shapes"], tmp_path / "case.gds")
    counts = {rule: count for rule, _, count, _ in rules.measure(tmp_path / "case.gds")}
    assert counts[case["rule"]] == case["violations"]


def test_unreadable_file_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "broken.gds").write_text("not a layout")
    monkeypatch.setattr("sys.argv", ["rules", str(tmp_path / "broken.gds"), str(tmp_path / "missing.gds")])
    with pytest.raises(SystemExit) as stop:
        rules.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out.count("FAIL") == 2


def test_violation_exits_non_zero(tmp_path, monkeypatch):
    write(CASES["via4_on_mim"]["shapes"], tmp_path / "case.gds")
    monkeypatch.setattr("sys.argv", ["rules", str(tmp_path / "case.gds")])
    with pytest.raises(SystemExit) as stop:
        rules.main()
    assert stop.value.code == 1
