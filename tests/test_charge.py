import numpy as np
import pytest

from sclp import capacitors, charge, core_charge, macro_charge


def coupled(matrix, a, b, value):
    matrix = matrix.copy()
    i, j = charge.NETS.index(a), charge.NETS.index(b)
    matrix[i, i] += value
    matrix[j, j] += value
    matrix[i, j] -= value
    matrix[j, i] -= value
    return matrix


FREQUENCIES = np.array([1e3, 4e3, 12e3, 14e3, 16e3, 19e3])


def test_counts_alone_give_the_closed_form_response():
    ideal = charge.ideal_matrix()
    got = charge.response(FREQUENCIES, ideal, ideal)
    assert np.allclose(got, capacitors.response(FREQUENCIES), rtol=1e-9, atol=0)


@pytest.mark.parametrize("name, plates", [("C7", ("top7", "vg2")), ("C1", ("top1", "bot15")),
                                          ("C2", ("u2", "vg2")), ("C6", ("top6", "bot36"))])
def test_coupling_in_parallel_with_a_capacitor_is_that_capacitor_grown(name, plates):
    extra = 0.37
    counts = dict(capacitors.COUNTS)
    counts[name] += extra
    matrix = coupled(charge.ideal_matrix(), *plates, extra * capacitors.UNIT_PF * 1e-12)
    assert np.allclose(charge.response(FREQUENCIES, matrix, matrix),
                       capacitors.response(FREQUENCIES, counts), rtol=1e-9, atol=0)


def test_scaling_every_capacitor_changes_nothing():
    ideal = charge.ideal_matrix()
    assert np.allclose(charge.response(FREQUENCIES, 2 * ideal, 2 * ideal), capacitors.response(FREQUENCIES))


def test_load_on_a_virtual_ground_changes_nothing():
    matrix = charge.ideal_matrix()
    for net in ("vg1", "vg2"):
        matrix[charge.NETS.index(net), charge.NETS.index(net)] += 0.5e-12
    assert np.allclose(charge.response(FREQUENCIES, matrix, matrix), capacitors.response(FREQUENCIES))


def test_unswitched_couplings_give_the_two_phase_answers():
    # two-phase answers of the architecture's layout section: 10 fF from vin to vg2 gives +0.05 dB of
    # least attenuation, 10 fF from u1 to vg2 gives -0.15 dB
    ideal = charge.ideal_matrix()
    vin = coupled(ideal, "vin", "vg2", 10e-15)
    assert charge.figures(vin, vin)["atten_shift_db"] == pytest.approx(0.05, abs=0.01)
    u1 = coupled(ideal, "u1", "vg2", 10e-15)
    assert charge.figures(u1, u1)["atten_shift_db"] == pytest.approx(-0.15, abs=0.01)


def test_coupling_into_the_floating_plate_counts_in_phase_2_only():
    ideal = charge.ideal_matrix()
    second = coupled(ideal, "top6", "top7", 5e-15)
    assert charge.figures(ideal, second)["atten_shift_db"] < -0.15
    assert charge.figures(second, ideal)["atten_shift_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("matrix", [np.zeros((11, 11)), np.full((12, 12), np.nan)])
def test_garbled_matrix_fails(matrix):
    with pytest.raises(charge.ChargeError):
        charge.response(1e3, matrix, charge.ideal_matrix())


NETLIST = """* sc_core
.subckt sc_core vdd vss agnd vin vg1 u1 vg2 u2 p1 p1b p1e p1eb p2 p2b p2e
+ p2eb
xn6a vin p1 top6 vss sg13_lv_nmos w=1u l=0.5u
xc1 top1 bot15 cap_cmim w=8.11u l=8.11u
xc3 top3 bot36 cap_cmim w=8.11u l=8.11u
xc5 top5 bot15 cap_cmim w=8.11u l=8.11u
xc7 top7 vg2 cap_cmim w=8.11u l=8.11u
.ends
"""


def test_plates_are_brought_out_as_ports():
    text, ports = core_charge.open_plates(NETLIST)
    assert ports[:16] == "vdd vss agnd vin vg1 u1 vg2 u2 p1 p1b p1e p1eb p2 p2b p2e p2eb".split()
    assert ports[16:] == ["top1", "top3", "top5", "top6", "top7", "bot15", "bot36"]
    assert ".subckt sc_core_open " + " ".join(ports) in text
    assert "+ p2eb" not in text


def test_netlist_without_a_plate_net_fails():
    with pytest.raises(charge.ChargeError, match="top7"):
        core_charge.open_plates(NETLIST.replace("top7", "n42"))


def test_netlist_without_sc_core_fails():
    with pytest.raises(charge.ChargeError):
        core_charge.open_plates(NETLIST.replace("sc_core", "other"))


def test_missing_column_file_fails(tmp_path):
    with pytest.raises(charge.ChargeError, match="was not written"):
        core_charge.read_matrix(tmp_path)


MACRO = """.subckt sc_lowpass vdd vss agnd clk en half trim0 trim1 trim2 trim3 vin vout p2 p2b
X0 u1 vg1 xcore_top1 xcore_top3 xcore_top5 xcore_top6 xcore_top7 xcore_bot15 xcore_bot36 vg2 p1 p1b p1e p1eb
+ p2e p2eb sg13_lv_nmos w=1u l=1u
.ends sc_lowpass
"""


def test_macro_deck_holds_the_otas_off_and_forces_every_clock_line():
    wanted = [macro_charge.NAMES[net] for net in charge.NETS] + list(core_charge.CLOCKS)
    text, ports = core_charge.open_nets(MACRO, "sc_lowpass", wanted)
    assert ports[14:19] == ["u1", "vg1", "vg2", "xcore_top1", "xcore_top3"]
    assert "p2" not in ports[14:] and ".subckt sc_lowpass_open " + " ".join(ports) in text
    deck = macro_charge.deck("header.spice", "open.spice", ports, 2)
    assert "ven en 0 0" in deck and "vd_u2 vout 0 dc {vagnd} ac 0" in deck
    assert "vp2 p2 0 {vdd * 1}" in deck and "vp1 p1 0 {vdd * 0}" in deck
    assert "xdut " + " ".join(ports) + " sc_lowpass_open" in deck


def test_macro_without_an_inner_net_fails():
    wanted = [macro_charge.NAMES[net] for net in charge.NETS]
    with pytest.raises(charge.ChargeError, match="xcore_top7"):
        core_charge.open_nets(MACRO.replace("xcore_top7", "n42"), "sc_lowpass", wanted)
