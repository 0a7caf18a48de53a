import pytest

from sclp import trim


def step_of(code8_ua):
    return code8_ua / (trim.BASE_STEPS + 8)


def macro(code8_ua, base_ua=1.3, ratio=trim.RATIO):
    return lambda code: base_ua + ratio * trim.reference(code, step_of(code8_ua))


@pytest.mark.parametrize("code8_ua", [0.84, 0.93, 1.0, 1.11, 1.29])
def test_chosen_code_is_nearest_to_one_microampere(code8_ua):
    code, readings, _ = trim.choose(macro(code8_ua))
    best = min(range(16), key=lambda step: abs(trim.reference(step, step_of(code8_ua)) - 1.0))
    assert code == best
    assert abs(trim.reference(code, step_of(code8_ua)) - 1.0) <= 0.018
    assert {0, 15} <= set(readings)


def test_prediction_moves_the_right_way():
    assert trim.predict(*[macro(1.2)(code) for code in (0, 15)])[1] < 8
    assert trim.predict(*[macro(0.87)(code) for code in (0, 15)])[1] > 8


def test_neighbour_wins_in_both_orders():
    # a mirror whose steps are uneven: the predicted code is off by one and a neighbour is nearer
    code8 = 1.0
    nominal = macro(code8)
    for neighbour in (7, 9):
        table = {code: nominal(code) for code in range(16)}
        table[8] += 0.5
        table[neighbour] = trim.predict(table[0], table[15])[2] + 0.01
        code, _, _ = trim.choose(table.__getitem__)
        assert code == neighbour


def test_non_monotonic_table_is_handled():
    table = {code: macro(1.0)(code) for code in range(16)}
    table[7], table[8] = table[8], table[7]
    code, _, target = trim.choose(table.__getitem__)
    assert abs(table[code] - target) == min(abs(table[step] - target) for step in (7, 8, 9))


def test_supply_that_falls_with_code_is_refused():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.choose(lambda code: 10.0 - 0.2 * code)


def test_csv_readings(tmp_path):
    good = tmp_path / "good.csv"
    rows = ["code,idd_ua"] + [f"{code},{macro(1.1)(code):.5f}" for code in range(16)]
    good.write_text("\n".join(rows) + "\n")
    table = trim.read_table(good)
    assert trim.choose(table.__getitem__)[0] == min(range(16), key=lambda step: abs(trim.reference(step, step_of(1.1)) - 1))


@pytest.mark.parametrize("text, message", [
    ("code,idd\n0,1\n", "columns"),
    ("code,idd_ua\n0,abc\n", "cannot read"),
    ("code,idd_ua\n16,1.0\n", "not 0 to 15"),
])
def test_garbled_csv_fails(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_table(path)


def test_missing_csv_and_missing_code_fail(tmp_path, monkeypatch):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_table(tmp_path / "none.csv")
    partial = tmp_path / "partial.csv"
    partial.write_text("code,idd_ua\n0,8.0\n")
    monkeypatch.setattr("sys.argv", ["trim", str(partial)])
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "no reading at code 15" in str(stop.value)
