import math

import numpy as np
import pytest

from sclp import trim, trim_bench

# the macro's supply current and I_REF in uA at the codes that the trim bench read, schematic, 27 C, 1.2 V
# (signoff sim signoff/sc_lowpass.toml trim --corner tt, ss_cold and ff_hot)
MACRO = {
    "tt": {0: (8.5326, 0.7732), 7: (9.7560, 0.9689), 8: (9.9300, 0.9968), 9: (10.1030, 1.0246),
           15: (11.1314, 1.1912)},
    "ss": {0: (7.5699, 0.6880), 11: (9.2745, 0.9615), 12: (9.4278, 0.9862), 13: (9.5802, 1.0110),
           15: (9.8835, 1.0604)},
    "ff": {0: (9.6282, 0.8653), 4: (10.4071, 0.9902), 5: (10.6004, 1.0214), 6: (10.7933, 1.0525),
           15: (12.5106, 1.3311)},
}
# I_REF at codes 0 to 15 in uA, bias_trim on the schematic with --at temp=27 --at vdd=1.2 (ff_hot, tt and
# ss_cold), and the rise of the macro's supply current per uA of I_REF at each corner from the trim bench
FF_IREF = [0.86416, 0.89537, 0.92653, 0.95767, 0.98875, 1.0198, 1.0508, 1.0818,
           1.1128, 1.1437, 1.1746, 1.2055, 1.2363, 1.2672, 1.2979, 1.3287]
TT_IREF = [0.77215, 0.80013, 0.82807, 0.856, 0.88389, 0.91176, 0.9396, 0.96743,
           0.99521, 1.023, 1.0507, 1.0785, 1.1062, 1.1339, 1.1615, 1.1892]
SS_IREF = [0.68701, 0.71192, 0.73681, 0.76168, 0.78652, 0.81134, 0.83614, 0.86092,
           0.88568, 0.91042, 0.93514, 0.95984, 0.98452, 1.0092, 1.0338, 1.0585]
BIAS_TRIM = {"ff": (FF_IREF, 6.19), "tt": (TT_IREF, 6.22), "ss": (SS_IREF, 6.21)}
# supply current that does not move with the code, as at tt (9.93 uA at code 8 less 6.22 times 0.997 uA)
OTHER_UA = 3.7
# The program's target in I_REF may be off by the spread of the base (27.7 to 27.9 steps) and of the ratio
# (6.19 to 6.22) over the corners, 0.5 % at most.
MODEL_ERROR_UA = 0.005


def readings(iref, ratio):
    return {code: OTHER_UA + ratio * iref[code] for code in range(16)}


def half_step(iref, code):
    """Half the larger step on either side of a code, from a table of I_REF by code."""
    codes = sorted(iref)
    index = codes.index(code)
    steps = [abs(iref[codes[other]] - iref[code]) / abs(codes[other] - code)
             for other in (index - 1, index + 1) if 0 <= other < len(codes)]
    return max(steps) / 2


@pytest.mark.parametrize("corner", MACRO)
def test_macro_readings_give_a_code_within_half_a_step_and_the_model_error(corner):
    table = MACRO[corner]
    code, taken, _ = trim.choose(lambda step: table[step][0])
    iref = {step: value[1] for step, value in table.items()}
    assert abs(iref[code] - 1.0) <= half_step(iref, code) + MODEL_ERROR_UA
    assert set(taken) == set(table)


@pytest.mark.parametrize("corner", MACRO)
def test_target_lies_within_the_model_error_of_one_microampere(corner):
    table = MACRO[corner]
    _, _, target = trim.choose(lambda step: table[step][0])
    supply, iref = zip(*sorted(table.values()))
    assert abs(np.interp(target, supply, iref) - 1.0) <= MODEL_ERROR_UA


@pytest.mark.parametrize("corner", BIAS_TRIM)
def test_bias_trim_steps_give_a_code_within_half_a_step_and_the_model_error(corner):
    iref, ratio = BIAS_TRIM[corner]
    code, taken, _ = trim.choose(readings(iref, ratio).__getitem__)
    assert abs(iref[code] - 1.0) <= half_step(dict(enumerate(iref)), code) + MODEL_ERROR_UA
    assert {0, 15} <= set(taken) and len(taken) <= 5


def test_prediction_moves_the_right_way():
    high = readings(FF_IREF, 6.19)
    low = readings(SS_IREF, 6.21)
    assert trim.predict(high[0], high[15])[1] < 8
    assert trim.predict(low[0], low[15])[1] > 8


def test_neighbour_wins_in_both_orders():
    # a mirror whose steps are uneven: the predicted code is off by one and a neighbour is nearer
    for neighbour in (7, 9):
        table = readings(TT_IREF, 6.22)
        predicted, target = trim.predict(table[0], table[15])[1:]
        assert predicted == 8
        table[8] += 0.5
        table[neighbour] = target + 0.01
        code, _, _ = trim.choose(table.__getitem__)
        assert code == neighbour


def test_non_monotonic_table_is_handled():
    table = readings(TT_IREF, 6.22)
    table[7], table[8] = table[8], table[7]
    code, _, target = trim.choose(table.__getitem__)
    assert abs(table[code] - target) == min(abs(table[step] - target) for step in (7, 8, 9))


def test_supply_that_falls_with_code_is_refused():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.choose(lambda code: 10.0 - 0.2 * code)


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan, 9.9e37])
def test_non_finite_or_overload_reading_is_refused(value):
    table = readings(TT_IREF, 6.22)
    table[15] = value
    with pytest.raises(trim.TrimError, match="code 15"):
        trim.choose(table.__getitem__)


def test_readings_in_milliamperes_are_refused():
    table = {code: value / 1000 for code, value in readings(TT_IREF, 6.22).items()}
    with pytest.raises(trim.TrimError, match="outside the design's"):
        trim.choose(table.__getitem__)


@pytest.mark.parametrize("scale", [0.2, 5.0])
def test_rise_outside_the_window_is_refused(scale):
    table = readings(TT_IREF, 6.22)
    table = {code: table[0] + scale * (value - table[0]) for code, value in table.items()}
    with pytest.raises(trim.TrimError, match="outside the design's"):
        trim.choose(table.__getitem__)


@pytest.mark.parametrize("code8_ua", [0.7, 1.45])
def test_prediction_outside_the_codes_is_refused(code8_ua):
    iref = [value * code8_ua / TT_IREF[8] for value in TT_IREF]
    with pytest.raises(trim.TrimError, match="outside 0 to 15"):
        trim.choose(readings(iref, 6.22).__getitem__)


def write_csv(path, table, extra=()):
    rows = ["code,idd_ua"] + [f"{code},{value}" for code, value in table.items()] + list(extra)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_csv_readings(tmp_path):
    table = readings(FF_IREF, 6.19)
    path = write_csv(tmp_path / "good.csv", {code: f"{value:.5f}" for code, value in table.items()})
    code, _, _ = trim.choose(trim.read_table(path).__getitem__)
    assert code == trim.choose(table.__getitem__)[0]


@pytest.mark.parametrize("text, message", [
    ("code,idd\n0,1\n", "columns"),
    ("code,idd_ua\n0,abc\n", "cannot read"),
    ("code,idd_ua\n16,1.0\n", "not 0 to 15"),
    ("code,idd_ua\n0,10.1\n15,inf\n", "line 3: supply reading at code 15 is inf"),
    ("code,idd_ua\n0,10.1\n15,nan\n", "not a finite number"),
    ("code,idd_ua\n0,10.1\n15,9.9E+37\n", "overload"),
    ("code,idd_ua\n0,10.1\n8,11.6\n15,12.9\n8,11.7\n", "line 5: code 8 was already read on line 3"),
])
def test_garbled_csv_fails(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_table(path)


def overload_at_code15(table):
    table[15] = "9.9E+37"
    return []


def milliamperes(table):
    table.update({code: f"{float(value) / 1000:.8f}" for code, value in table.items()})
    return []


def second_code8_row(table):
    return [f"8,{float(table[8]) + 0.05:.5f}"]


@pytest.mark.parametrize("change, message", [
    (overload_at_code15, "overload"),
    (milliamperes, "outside the design's"),
    (second_code8_row, "already read"),
])
def test_program_exits_with_a_message(tmp_path, monkeypatch, capsys, change, message):
    table = {code: f"{value:.5f}" for code, value in readings(TT_IREF, 6.22).items()}
    extra = change(table)
    path = write_csv(tmp_path / "readings.csv", table, extra)
    monkeypatch.setattr("sys.argv", ["trim", str(path)])
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert message in str(stop.value)
    assert "code =" not in capsys.readouterr().out


def test_missing_csv_and_missing_code_fail(tmp_path, monkeypatch):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_table(tmp_path / "none.csv")
    partial = tmp_path / "partial.csv"
    partial.write_text("code,idd_ua\n0,8.0\n")
    monkeypatch.setattr("sys.argv", ["trim", str(partial)])
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "no reading at code 15" in str(stop.value)


def test_only_mismatch_headers_skip_the_ratio_check(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib models/cornerMOSlv.lib mos_tt\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib models/cornerMOSlv.lib mos_tt_mismatch\n")
    assert not trim_bench.mismatch(nominal)
    assert trim_bench.mismatch(sample)
