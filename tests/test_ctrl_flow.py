import json

import pytest

from sclp import ctrl_flow

TIMING_LOG = """\
[INFO RCX-0443] 97 nets finished
Clock                   Period          Waveform
----------------------------------------------------
clk                   25000.00        0.00  12500.00
filter_clk            50000.00        0.00  25000.00 (generated)
check_setup:
end of check_setup
Startpoint: ready$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
                              24999.3809   slack (MET)
max slew violation count 2
max cap violation count 0
max fanout violation count 1
worst slack max 4.6380
worst slack min -0.0125
"""


def test_slacks_keep_their_kind_and_sign():
    assert ctrl_flow.worst_slacks(TIMING_LOG) == (4.638, -0.0125)


@pytest.mark.parametrize("broken", [
    TIMING_LOG.replace("worst slack min -0.0125\n", ""),
    TIMING_LOG + "worst slack max 3.0\n",
    TIMING_LOG.replace("-0.0125", "INF"),
    TIMING_LOG.replace("4.6380", "4.63.80"),
    "",
])
def test_slacks_refuse_missing_repeated_or_garbled_lines(broken):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks(broken)


def test_check_setup_findings_are_returned():
    assert ctrl_flow.check_setup_findings(TIMING_LOG) == []
    found = TIMING_LOG.replace("check_setup:\n", "check_setup:\nWarning: There is 1 unclocked register/latch pin.\n")
    assert ctrl_flow.check_setup_findings(found) == ["Warning: There is 1 unclocked register/latch pin."]
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.check_setup_findings(TIMING_LOG.replace("end of check_setup\n", ""))


def test_generated_clock_is_listed_once_at_twice_the_period():
    assert ctrl_flow.generated_clock(TIMING_LOG) == 50000.0
    for broken in (TIMING_LOG.replace(" (generated)", ""), TIMING_LOG.replace("50000.00", "25000.00"),
                   TIMING_LOG.replace("filter_clk            50000.00", "filter_clk            5e4x"),
                   TIMING_LOG + "filter_clk            50000.00        0.00  25000.00 (generated)\n"):
        with pytest.raises(ctrl_flow.FlowError):
            ctrl_flow.generated_clock(broken)


def test_electrical_violations_add_up():
    assert ctrl_flow.electrical_violations(TIMING_LOG) == 3
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.electrical_violations(TIMING_LOG.replace("max cap violation count 0\n", ""))
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.electrical_violations(TIMING_LOG.replace("count 2", "count -2"))


def test_route_violations_count_drc_and_antennas():
    metrics = {"detailedroute__route__drc_errors": 4, "detailedroute__antenna__violating__nets": 1,
               "detailedroute__antenna__violating__pins": 2, "detailedroute__route__wirelength": 1800}
    assert ctrl_flow.route_violations(metrics) == 7
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations(metrics)
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.route_violations({key: "0" for key in ctrl_flow.ROUTE_METRICS})


def test_metrics_file_missing_or_garbled(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="missing"):
        ctrl_flow.read_metrics(tmp_path / "5_2_route.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_metrics(garbled)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({key: 0 for key in ctrl_flow.ROUTE_METRICS}))
    assert ctrl_flow.route_violations(ctrl_flow.read_metrics(good)) == 0
